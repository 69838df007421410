* ---- session clock after phase %(phase)s
echo "phase %(phase)s"
rusage cputime

* ---- session clock, start-up and first reading
* The first cputime reading prints nothing and only starts the clock.
echo "phase start"
rusage totalcputime
rusage cputime

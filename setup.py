# ==========================================================================
# setup.py  the compiled calculator kernel, built with the package
# ==========================================================================
#
# The kernel is compiled with the interpreter's own optimisation flags and
# two more that keep its arithmetic the same on every x86-64 machine: no
# fused multiply-add contraction and no fast-math. Nothing here targets the
# build machine's processor (no -march=native).

import hashlib
from pathlib import Path

from Cython.Build import cythonize
from setuptools import Extension, setup

SOURCE = Path("aldric") / "_kernel.pyx"

# The calculator refuses a kernel whose source digest differs from its .pyx
digest = hashlib.sha256((Path(__file__).parent / SOURCE).read_bytes()).hexdigest()
kernel = Extension("aldric._kernel", [str(SOURCE)],
                   define_macros=[("ALDRIC_KERNEL_DIGEST", f'"{digest}"')],
                   extra_compile_args=["-ffp-contract=off", "-fno-fast-math"])

setup(ext_modules=cythonize([kernel], language_level=3, quiet=True))

# Logic outputs above bit 30 lost in d_cosim

## 1 What failed

With the library built by `ngspice vlnggen` as installed, pre stayed low during reset and pre,
cal, boost and xb3 read wrong values in the cosim smoke deck (tests/ctrl/cosim_smoke.sp), while
the same logic was correct in Icarus. These runs were made before the first cut, whose commit
(b46d512, 2026-12-24) already holds the fix, and their date is not recorded.

## 2 Cause

The Verilator shim that ngspice installs for d_cosim tests each output bit with an int-wide
`(1 << i)`. The cosim top has one 54-bit output vector, so every bit from 31 upward was read
through an overflowed mask.

## 3 Fix

The `cosim` target copies the installed shim source to a scratch folder outside the project,
widens the shift to 64 bits there, and builds the library with that copy first on vlnggen's
search path. Nothing of the shim is kept in the repository. The smoke deck in tests/ctrl checks
pre, cal and boost through d_cosim on every `make test`.

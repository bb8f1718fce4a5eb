# Wide ports through d_cosim under Icarus

## What failed

With `code_logic` itself as the Icarus root, the 63-bit `therm` output never changed in
ngspice, although the bridges delivered clock, reset and code and the 1-bit `range_q`
followed correctly. A test module with one 33-bit output hung ngspice, while 31 and 32
bits worked, with the most significant bit first in the d_cosim vector.

## Cause

The Icarus bridge of d_cosim (ivlng) handles a port of at most 32 bits.

## Fix

The co-simulation compiles a wrapper around `code_logic` with scalar ports
(`scripts/cosim_pins.tcl`), so no port through d_cosim is wider than one bit.

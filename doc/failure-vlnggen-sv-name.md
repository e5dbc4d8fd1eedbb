# vlnggen output name with SystemVerilog sources

## Symptom

`ngspice vlnggen` built the co-simulation library from `rtl/kaolect_cal.sv` and `rtl/kaolect_cal_cosim.sv` without an error, but no `kaolect_cal_cosim.so` appeared. The library was written as a hidden file named `.so`, next to a hidden object folder `_obj_dir`. Seen in the first `make cosim` (no corner).

## Cause

The generator script takes the library's base name from the first argument that ends in `.v`. A `.sv` source does not match, so the base name stays empty. The script also exits with status 0 when Verilator fails, so a broken source leaves no library and no error from `make`.

## Fix

The Makefile runs the generator in a fresh folder of its own (`build/cosim`), renames `.so` to `build/kaolect_cal_cosim.so`, and fails with the tail of `build/cosim/vlnggen.log` when no library was made. A fresh folder also avoids a stale `inputs.h` in the working folder, which the script refuses to run beside.

The figures in this note come from the tools and unit tests named above, not from a circuit simulation.

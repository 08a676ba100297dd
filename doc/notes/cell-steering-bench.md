# Steering testbench time step

## What failed

The first full cell_steering run at tt stopped at 230 us with "Timestep too small" and no figures. The short run up to 100 us had passed.

## Cause

The static steering levels were piecewise-linear sources with breakpoints at whole microseconds, which coincide with edges of the 500 ns pulse sources. After 460 periods the pulse edge and the PWL breakpoint differ by a rounding error, and the time step collapses to about 1e-21 s between them. The release of OUT at the same instant did not matter.

## Fix

Every static level changes 2 ns away from a clock edge. A static DN that continues the last DN pulse of a hold begins inside that pulse, and the steering sources are limited to one full level so the overlap is invisible. OUT is released 5 ns after the steering edge.

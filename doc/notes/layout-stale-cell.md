# Unit array drawn over an earlier run's cell

## What failed

The planted fault that leaves out the substrate ties of the units was not caught in
signoff's copy of the project. `make layout-rules` there read a worst LU.b distance of
12.8 um, the figure of the clean array, although the patched script no longer drew the
ties. In a fresh folder the same patch gave 39.3 um and 72 N+ areas beyond 20 um.

## Cause

`layout/unit_array.tcl` works in build/layout and opens the top cell with `load
unit_array`. Where an earlier run has left unit_array.mag there, Magic loads that cell
and the script paints over it, so every shape an earlier version drew stays in the new
GDS. Faults that add a shape (the wide tail via) were caught, while any change that
removes one was invisible. The same applies to an edit made while working on the layout.

## Fix

The script deletes build/layout before it draws, so each run starts from an empty cell
and freshly generated device cells.

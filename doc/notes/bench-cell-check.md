# Divider bench refused its own netlist

## Symptom

In the first full signoff run every divider sample stopped with "cells.spice lacks
sky130_fd_sc_hd__clkinv_4", so quadrature and duty_cycle gave no value at any corner.

## Cause

The bench drivers were changed to fail when a cell is missing from $SIGNOFF_NETLIST rather
than fall back to build/netlist. The divider's list of required cells also named the kit's
clkinv_4 (the serializer load), but signoff passes the kit's standard cells through
$SIGNOFF_HEADER, not through the cells netlist.

## Fix

The check names only the project's own cells (cmldiv, cml2cmos, tspc16). The kit cells come
with the header, and ngspice itself fails if one is missing. `signoff sim ... divider` then
ran all ten seeds at tt, slow and fast.

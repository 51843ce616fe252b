* ----------------------------------------------------------------------------
* outputs.spice    Ammeters and loads on the four outputs
* ----------------------------------------------------------------------------

vm1 out1 load1 0
vm2 out2 load2 0
vm3 out3 load3 0
vm4 out4 load4 0

xload1 load1 0 shim_load
xload2 load2 0 shim_load
xload3 load3 0 shim_load
xload4 load4 0 shim_load

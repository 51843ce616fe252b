* ----------------------------------------------------------------------------
* sinks.spice    Ammeters and loads on the four sinks
* ----------------------------------------------------------------------------

vms1 loads1 isnk1 0
vms2 loads2 isnk2 0
vms3 loads3 isnk3 0
vms4 loads4 isnk4 0

xloads1 vdd loads1 shim_sink_load
xloads2 vdd loads2 shim_sink_load
xloads3 vdd loads3 shim_sink_load
xloads4 vdd loads4 shim_sink_load

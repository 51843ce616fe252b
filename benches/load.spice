* ----------------------------------------------------------------------------
* load.spice    Next-stage load of one reference output
* ----------------------------------------------------------------------------

* Junction areas follow the kit's xschem symbol for a single finger.
.subckt shim_load OUT VSS
xmn OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire OUT VSS 0.2p
.ends shim_load

* Next-stage load of one sink: a PMOS diode fed from the supply
.subckt shim_sink_load VDD OUT
xmp OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
cwire OUT 0 0.2p
.ends shim_sink_load

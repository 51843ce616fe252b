* ----------------------------------------------------------------------------
* shim_bias.spice    Top level of the shim-bias reference
* ----------------------------------------------------------------------------

* ============================================================================
* shim_bias_split: start-up block on its own supply pins
* ============================================================================

* The inner nets PG, PC, NC and NG are pins too, so that a bench can probe
* them or inject into them. The product ties them to nets of its own.
.subckt shim_bias_split VDD VSS VDDSU VSSSU EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IOUT1 IOUT2 IOUT3 IOUT4 IRC1 IRC2 ISNK1 ISNK2 ISNK3 ISNK4 PG PC NC NG

xstartup VDDSU VSSSU EN PG NG shim_startup
xcore    VSS NG NC PC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 shim_core
xcascode VDD VSS PG PC NC PD shim_cascode
xoutbank VDD PG PC IOUT1 IOUT2 IOUT3 IOUT4 shim_outbank
xrcbank  VDD VSS EN PG PC PD NG NC IRC1 IRC2 shim_rcbank
xsinks   VDD VSS EN PG PC ISNK1 ISNK2 ISNK3 ISNK4 shim_sinkbank

* wire loads between blocks, estimated
cpg PG VSS 200f
cpc PC VSS 200f
cpd PD VSS 50f
cnc NC VSS 50f
cng NG VSS 50f

* PG and PC run on past the output banks to the sink bank
cpgs PG VSS 100f
cpcs PC VSS 100f

.ends shim_bias_split

* ============================================================================
* shim_bias: the product
* ============================================================================

.subckt shim_bias VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IOUT1 IOUT2 IOUT3 IOUT4 IRC1 IRC2 ISNK1 ISNK2 ISNK3 ISNK4

xsplit VDD VSS VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ IOUT1 IOUT2 IOUT3 IOUT4 IRC1 IRC2 ISNK1 ISNK2 ISNK3 ISNK4 PG PC NC NG
+ shim_bias_split

.ends shim_bias

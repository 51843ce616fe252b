* ----------------------------------------------------------------------------
* regulated.spice    Ammeters and loads on the regulated outputs
* ----------------------------------------------------------------------------

vmr1 irc1 loadr1 0
vmr2 irc2 loadr2 0

xloadr1 loadr1 0 shim_load
xloadr2 loadr2 0 shim_load

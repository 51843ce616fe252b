* ----------------------------------------------------------------------------
* trim_bus.spice    Trim pins driven from the code parameter
* ----------------------------------------------------------------------------

* Each high bit follows the bench's supply node vramp, as a pin of the VDD
* domain would, and every pin is driven through 1 kOhm. A sign-off run at
* another code appends its own .param code, which replaces this default.
.param code = 16

etrim4 tbus4 0 vramp 0 {floor(code/16) - 2*floor(code/32)}
etrim3 tbus3 0 vramp 0 {floor(code/8)  - 2*floor(code/16)}
etrim2 tbus2 0 vramp 0 {floor(code/4)  - 2*floor(code/8)}
etrim1 tbus1 0 vramp 0 {floor(code/2)  - 2*floor(code/4)}
etrim0 tbus0 0 vramp 0 {code           - 2*floor(code/2)}

rtrim4 tbus4 trim4 1k
rtrim3 tbus3 trim3 1k
rtrim2 tbus2 trim2 1k
rtrim1 tbus1 trim1 1k
rtrim0 tbus0 trim0 1k

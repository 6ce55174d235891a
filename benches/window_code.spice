* ==============================================================================
* window_code.spice    Window code pins set from a run parameter
* ==============================================================================
* Replaces the fixed ties of rig_macro.spice in the window-code record, where
* each run sets window_code from 0 to 15.

.param code_bit0 = {window_code - 2 * floor(window_code / 2)}
.param code_bit1 = {floor(window_code / 2) - 2 * floor(window_code / 4)}
.param code_bit2 = {floor(window_code / 4) - 2 * floor(window_code / 8)}
.param code_bit3 = {floor(window_code / 8)}

* Code pins, each from vddd or ground through 1 kohm
Ew0 wsel0 0 vddd 0 {code_bit0}
Ew1 wsel1 0 vddd 0 {code_bit1}
Ew2 wsel2 0 vddd 0 {code_bit2}
Ew3 wsel3 0 vddd 0 {code_bit3}
Rw0 wsel0 wcode0 1k
Rw1 wsel1 wcode1 1k
Rw2 wsel2 wcode2 1k
Rw3 wsel3 wcode3 1k

* ==============================================================================
* blocks.sp : leaf blocks and top cell of JINSA, for decks
* ==============================================================================
* Leaves first and the top last, so that the sign-off run can put in its own
* copies of the leaves.

.include spice/jinsa_array.spice
.include spice/jinsa_rowdec.spice
.include spice/jinsa_slice.spice
.include spice/jinsa_delay.spice
.include spice/jinsa_ctrl.spice
.include spice/jinsa.spice

* ==============================================================================
* rbias.sp    value of the external bias resistor
* ==============================================================================
* Chosen once in design so that the top code sits at 40 MHz at tt.

.param rext=29.0k

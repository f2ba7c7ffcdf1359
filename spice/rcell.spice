* rcell: the C path's copy of the reference DLL's first cell (R13). In the D path the clock passes clkin's stage D
* and the DLL's first cell XL0 before TAP0, the reference of code 0; the C path passes clkin's stage C and this
* copy before the sensing line, so that code 0 is the line's zero and a code counts only the line against the taps.
* The cell is the DLL's own dcell leaf on the DLL's VCTRL and VPB, so its delay follows the DLL's bias as XL0's does.
* OUT carries the input of a next cell, as XL0's OUT carries XL1: the gates of dcell's input pair (MPW 3u/0.13u,
* MNW 1.5u/0.13u), their channels parked on the rails. TAP (the cell's two-inverter tap buffer) drives the core's
* level shifter, as TAP0 drives its mux switch and the gear flops' clock inverter.
.include ../build/xschem/dcell.spice
.subckt rcell IN TAP VCTRL VPB VDD VSS
XR IN OUT TAP VCTRL VPB VDD VSS dcell
* the next cell's input pair as OUT's load (gates only)
XLP VDD OUT VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XLN VSS OUT VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends rcell

* tapmux: the even (9:1) and odd (8:1) tap multiplexers of the reference DLL, each followed by an edge shaper.
* One level of transmission gates per mux, so a step of n changes one mux only and both muxes have one gate of
* depth. SEi passes TAP(2i) to the even node, SOj passes TAP(2j+1) to the odd node; complements come from the
* controller. The shapers (biased from the DLL's VCTRL/VPB) slow EV and OD to ramps of two tap spacings or more.
* The C path repeats one leaf of this mux (a tg on a node loaded by nine tgs) and one shaper.
* Estimated wire loads (kit cparasitic) until a layout exists: 3 fF on each tap's wire into the mux, 5 fF on each
* mux node (nine switches in a row); the C path carries the same on COUT and its leaf node.
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.subckt tapmux TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 SE0 SE1 SE2 SE3 SE4 SE5 SE6 SE7 SE8 SEB0 SEB1 SEB2 SEB3 SEB4 SEB5 SEB6 SEB7 SEB8 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7 VCTRL VPB EV OD VDD VSS
XE0 TAP0 NE SE0 SEB0 VDD VSS tg
XE1 TAP2 NE SE1 SEB1 VDD VSS tg
XE2 TAP4 NE SE2 SEB2 VDD VSS tg
XE3 TAP6 NE SE3 SEB3 VDD VSS tg
XE4 TAP8 NE SE4 SEB4 VDD VSS tg
XE5 TAP10 NE SE5 SEB5 VDD VSS tg
XE6 TAP12 NE SE6 SEB6 VDD VSS tg
XE7 TAP14 NE SE7 SEB7 VDD VSS tg
XE8 TAP16 NE SE8 SEB8 VDD VSS tg
XO0 TAP1 NO SO0 SOB0 VDD VSS tg
XO1 TAP3 NO SO1 SOB1 VDD VSS tg
XO2 TAP5 NO SO2 SOB2 VDD VSS tg
XO3 TAP7 NO SO3 SOB3 VDD VSS tg
XO4 TAP9 NO SO4 SOB4 VDD VSS tg
XO5 TAP11 NO SO5 SOB5 VDD VSS tg
XO6 TAP13 NO SO6 SOB6 VDD VSS tg
XO7 TAP15 NO SO7 SOB7 VDD VSS tg
* the odd node carries a ninth, always-off tg (a dummy on VSS) so both nodes see nine gates' diffusion
XOD VSS NO VSS VDD VDD VSS tg
XWT0 TAP0 VSS cparasitic c=3f
XWT1 TAP1 VSS cparasitic c=3f
XWT2 TAP2 VSS cparasitic c=3f
XWT3 TAP3 VSS cparasitic c=3f
XWT4 TAP4 VSS cparasitic c=3f
XWT5 TAP5 VSS cparasitic c=3f
XWT6 TAP6 VSS cparasitic c=3f
XWT7 TAP7 VSS cparasitic c=3f
XWT8 TAP8 VSS cparasitic c=3f
XWT9 TAP9 VSS cparasitic c=3f
XWT10 TAP10 VSS cparasitic c=3f
XWT11 TAP11 VSS cparasitic c=3f
XWT12 TAP12 VSS cparasitic c=3f
XWT13 TAP13 VSS cparasitic c=3f
XWT14 TAP14 VSS cparasitic c=3f
XWT15 TAP15 VSS cparasitic c=3f
XWT16 TAP16 VSS cparasitic c=3f
XWNE NE VSS cparasitic c=5f
XWNO NO VSS cparasitic c=5f
XSE NE VCTRL VPB EV VDD VSS shaper
XSO NO VCTRL VPB OD VDD VSS shaper
.ends tapmux

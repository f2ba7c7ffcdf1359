* tapmux: the even (9:1) and odd (8:1) tap multiplexers of the reference DLL, each followed by an edge shaper.
* One level of transmission gates per mux, so a step of n changes one mux only and both muxes have one gate of
* depth. SEi passes TAP(2i) to the even node, SOj passes TAP(2j+1) to the odd node.
* Each select enters through two kit inverters on VDD, which give the switch its complement and its true level, so
* the gates follow VDD as the controller's own cells would when the supply moves or ripples (R23).
* The shapers (biased from the DLL's VCTRL/VPB) slow EV and OD to ramps of two tap spacings or more.
* The C path repeats one leaf of this mux (a tg on a node loaded by nine tgs) and one shaper.
* Estimated wire loads (kit cparasitic) until a layout exists: 3 fF on each tap's wire into the mux, 5 fF on each
* mux node (nine switches in a row); the C path carries the same on COUT and its leaf node.
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.subckt tapmux TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 SE0 SE1 SE2 SE3 SE4 SE5 SE6 SE7 SE8 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 VCTRL VPB EV OD VDD VSS
* select gates: inv_1 pairs (two tg gates of load each)
XGEB0 SEB0 SE0 VDD VSS sg13g2_inv_1
XGET0 SET0 SEB0 VDD VSS sg13g2_inv_1
XGEB1 SEB1 SE1 VDD VSS sg13g2_inv_1
XGET1 SET1 SEB1 VDD VSS sg13g2_inv_1
XGEB2 SEB2 SE2 VDD VSS sg13g2_inv_1
XGET2 SET2 SEB2 VDD VSS sg13g2_inv_1
XGEB3 SEB3 SE3 VDD VSS sg13g2_inv_1
XGET3 SET3 SEB3 VDD VSS sg13g2_inv_1
XGEB4 SEB4 SE4 VDD VSS sg13g2_inv_1
XGET4 SET4 SEB4 VDD VSS sg13g2_inv_1
XGEB5 SEB5 SE5 VDD VSS sg13g2_inv_1
XGET5 SET5 SEB5 VDD VSS sg13g2_inv_1
XGEB6 SEB6 SE6 VDD VSS sg13g2_inv_1
XGET6 SET6 SEB6 VDD VSS sg13g2_inv_1
XGEB7 SEB7 SE7 VDD VSS sg13g2_inv_1
XGET7 SET7 SEB7 VDD VSS sg13g2_inv_1
XGEB8 SEB8 SE8 VDD VSS sg13g2_inv_1
XGET8 SET8 SEB8 VDD VSS sg13g2_inv_1
XGOB0 SOB0 SO0 VDD VSS sg13g2_inv_1
XGOT0 SOT0 SOB0 VDD VSS sg13g2_inv_1
XGOB1 SOB1 SO1 VDD VSS sg13g2_inv_1
XGOT1 SOT1 SOB1 VDD VSS sg13g2_inv_1
XGOB2 SOB2 SO2 VDD VSS sg13g2_inv_1
XGOT2 SOT2 SOB2 VDD VSS sg13g2_inv_1
XGOB3 SOB3 SO3 VDD VSS sg13g2_inv_1
XGOT3 SOT3 SOB3 VDD VSS sg13g2_inv_1
XGOB4 SOB4 SO4 VDD VSS sg13g2_inv_1
XGOT4 SOT4 SOB4 VDD VSS sg13g2_inv_1
XGOB5 SOB5 SO5 VDD VSS sg13g2_inv_1
XGOT5 SOT5 SOB5 VDD VSS sg13g2_inv_1
XGOB6 SOB6 SO6 VDD VSS sg13g2_inv_1
XGOT6 SOT6 SOB6 VDD VSS sg13g2_inv_1
XGOB7 SOB7 SO7 VDD VSS sg13g2_inv_1
XGOT7 SOT7 SOB7 VDD VSS sg13g2_inv_1
XE0 TAP0 NE SET0 SEB0 VDD VSS tg
XE1 TAP2 NE SET1 SEB1 VDD VSS tg
XE2 TAP4 NE SET2 SEB2 VDD VSS tg
XE3 TAP6 NE SET3 SEB3 VDD VSS tg
XE4 TAP8 NE SET4 SEB4 VDD VSS tg
XE5 TAP10 NE SET5 SEB5 VDD VSS tg
XE6 TAP12 NE SET6 SEB6 VDD VSS tg
XE7 TAP14 NE SET7 SEB7 VDD VSS tg
XE8 TAP16 NE SET8 SEB8 VDD VSS tg
XO0 TAP1 NO SOT0 SOB0 VDD VSS tg
XO1 TAP3 NO SOT1 SOB1 VDD VSS tg
XO2 TAP5 NO SOT2 SOB2 VDD VSS tg
XO3 TAP7 NO SOT3 SOB3 VDD VSS tg
XO4 TAP9 NO SOT4 SOB4 VDD VSS tg
XO5 TAP11 NO SOT5 SOB5 VDD VSS tg
XO6 TAP13 NO SOT6 SOB6 VDD VSS tg
XO7 TAP15 NO SOT7 SOB7 VDD VSS tg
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

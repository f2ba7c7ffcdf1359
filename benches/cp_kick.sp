cp_kick: the reference DLL's charge pump alone in FINE, the charge each bbpd_r flip kicks onto VCTRL
* The pump (cells/cp) with its own VPB mirror and filter, FINE on (DONE, C, F high; FN, FEN, BE low, RST low, ENB low) and
* VCTRL started at vc0 (the lock VCTRL of the dll bench at that corner; tt -20 C: 0.517 V). BB is driven as in rdll:
* a kit inv_1 stands in for the bbpd_r latch's output stage, BBN is a kit inv_1 on BB (XFBN) and BBN carries the
* flag's output inverter (XOB). BB flips every 50 ns, so each flip starts from a pump settled in the other direction.
* The gear levels (DONE, C, F, FN, FEN, BE, RST, ENB) are DC bench sources standing in for the flops that hold them
* in rdll; none switches during the run, and only BB and BBN carry edges (through kit gates, as in rdll).
* Prints, for the sink turning on (BB rising) and the source turning on (BB falling), the jump of VCTRL across the
* flip (from 0.1 ns before to 0.5 ns after it) less 0.6 ns of the pump's own slope, worst case over two flips each:
* kick_sink_uv > 0 and kick_source_uv < 0 are kicks the wrong way. step_sink_uv and step_source_uv are the pump's
* own move over 10 ns (one clock cycle), for scale.
.include ../build/xschem/cp.spice
.param vdd=1.2
.param vc0=0.517
vdd vdd 0 {vdd}
vrst rst 0 0
venb enb 0 0
vdone done 0 {vdd}
vc c 0 {vdd}
vfen fen 0 0
vf f 0 {vdd}
vfn fn 0 0
vbe be 0 0
vbb bb0 0 pulse({vdd} 0 50n 100p 100p 50n 100n)
xd1 bb bb0 vdd 0 sg13g2_inv_1
xbn bbn bb vdd 0 sg13g2_inv_1
xob bbpd bbn vdd 0 sg13g2_inv_1
xcp vctrl vpb rst enb done c fen f fn bb bbn be vdd 0 cp
.ic v(vctrl)={vc0}
.save v(vctrl)
.tran 50p 250n
.control
run
let ksink = -1e6
let ksource = 1e6
let ssink = 0
let ssource = 0
let t = 40n
let n = 0
while t lt 240n
  let ta = t + 9.9n
  let tb = t + 10.5n
  let tc = t + 20n
  let td = t + 30n
  meas tran va find v(vctrl) at=$&ta
  meas tran vb find v(vctrl) at=$&tb
  meas tran vcc find v(vctrl) at=$&tc
  meas tran vd find v(vctrl) at=$&td
  let kick = ((vb - va) - 0.6*(vd - vcc)/10)*1e6
  let step = (vd - vcc)*1e6
  if n eq 0
    if kick gt ksink
      let ksink = kick
    end
    let ssink = step
    let n = 1
  else
    if kick lt ksource
      let ksource = kick
    end
    let ssource = step
    let n = 0
  end
  let t = t + 50n
end
let kick_sink_uv = ksink
let kick_source_uv = ksource
let step_sink_uv = ssink
let step_source_uv = ssource
echo "kick_sink_uv = $&kick_sink_uv"
echo "kick_source_uv = $&kick_source_uv"
echo "step_sink_uv = $&step_sink_uv"
echo "step_source_uv = $&step_source_uv"
.endc
.end

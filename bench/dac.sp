* dac: tail current against code, sinking a qcell
.include $ROOT/build/dac.spice
.include $ROOT/build/qcell.spice
.include $ROOT/build/bias.spice

.param code=0

* supply and coil resistance
vsupply vdd 0 {vdd}
rcoil_p vdd out_p 4.9
rcoil_n vdd out_n 4.9

* bias generator on the 20 uA reference
iref vdd iref 20u
rref vdd iref 1meg
xbias vdd 0 iref vb vbn vdd bias

* code pins
vcode2 code2 0 {vdd*floor(code/4)}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
rcode2 code2 d2 1k
rcode1 code1 d1 1k
rcode0 code0 d0 1k

* cell under test, tail current sensed in vsense
xqcell out_p out_n tail_q source_p source_n 0 qcell
vsense tail_q tail 0
xdac tail vbn d2 d1 d0 vdd 0 dac

.control
setplot const
let tail_ua = vector(8)
let tail_v7 = 0
let margins = vector(3)
let k = 0
while k < 8
  alterparam code = $&k
  reset
  op
  let const.tail_ua[k] = i(vsense)*1e6
  let const.tail_v7 = v(tail)
  let const.margins[0] = v(xdac.drain0) - @n.xdac.xmu0a.nsg13_lv_nmos[vdss]
  let const.margins[1] = v(xdac.drain1) - @n.xdac.xmu1a.nsg13_lv_nmos[vdss]
  let const.margins[2] = v(xdac.drain2) - @n.xdac.xmu2a.nsg13_lv_nmos[vdss]
  let const.k = const.k + 1
end
setplot const

* best-fit line through all codes, error in unit steps
let codes = vector(8)
let slope = mean((codes-mean(codes))*(tail_ua-mean(tail_ua)))/mean((codes-mean(codes))^2)
let offset = mean(tail_ua)-slope*mean(codes)
let error_pct = 100*vecmax(abs(tail_ua-offset-slope*codes))/slope
let steps = tail_ua[1,7]-tail_ua[0,6]
let rising = vecmin(steps) gt 0

* unit sinks' margin above saturation at code 7, the last code run
let headroom_mv = 1000 * vecmin(margins)

if tail_ua[7] ge 10
  let c0 = tail_ua[0]
  let c1 = tail_ua[1]
  let c2 = tail_ua[2]
  let c3 = tail_ua[3]
  let c4 = tail_ua[4]
  let c5 = tail_ua[5]
  let c6 = tail_ua[6]
  let c7 = tail_ua[7]
  echo "tail_ua_c0 = $&c0"
  echo "tail_ua_c1 = $&c1"
  echo "tail_ua_c2 = $&c2"
  echo "tail_ua_c3 = $&c3"
  echo "tail_ua_c4 = $&c4"
  echo "tail_ua_c5 = $&c5"
  echo "tail_ua_c6 = $&c6"
  echo "tail_ua_c7 = $&c7"
  echo "tail_v_c7 = $&tail_v7"
  echo "headroom_mv = $&headroom_mv"
  echo "step_error_pct = $&error_pct"
  echo "monotonic = $&rising"
end
.endc
.end

pump current and headroom bench
.include ../circuits/cpump.sp

.param code=76 updc=1
.param supply=1.14           $ low end of the supply range, where the headroom is least
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* SUPPLY, CODE AND CONTROLS
vdd vdd 0 {supply}
vhold hold 0 0
vc0 ic0 0 {supply*bit(code, 0)}
vc1 ic1 0 {supply*bit(code, 1)}
vc2 ic2 0 {supply*bit(code, 2)}
vc3 ic3 0 {supply*bit(code, 3)}
vc4 ic4 0 {supply*bit(code, 4)}
vc5 ic5 0 {supply*bit(code, 5)}
vc6 ic6 0 {supply*bit(code, 6)}
ib ibias 0 4u                $ k vbg / R_b, which does not follow the supply

* PUMP WITH ONE SIDE ON
* vforce sets out over the control range.
vforce force 0 0.82
vsense force out 0
vup up 0 {supply*updc}
vupb upb 0 {supply*(1 - updc)}
vdn dn 0 {supply*(1 - updc)}
vdnb dnb 0 {supply*updc}
xpump up upb dn dnb out ic0 ic1 ic2 ic3 ic4 ic5 ic6 ibias hold vdd 0 cpump

.option method=trap
.control
set num_threads=1

* STATIC CURRENTS, MATCH AND HEADROOM
* Each code is swept over the control range at 1.14 V, once with up on and once with dn
* on. Headroom is Vds minus Vdsat of the up source, the dn sink and the dn switch, which
* runs saturated as the sink's cascode.
let worstmismatch = 0
let sourcehigh = 1
let sourcelow = 1
let sinkhigh = 1
let sinklow = 1
let cascodelow = 1
foreach icode 32 76 100
  alterparam code=$icode
  alterparam updc=1
  reset
  save i(vsense) @n.xpump.xpsrc.nsg13_lv_pmos[vds] @n.xpump.xpsrc.nsg13_lv_pmos[vdss]
  dc vforce 0.65 0.90 0.01
  let iup = -i(vsense)
  let source = @n.xpump.xpsrc.nsg13_lv_pmos[vds] - @n.xpump.xpsrc.nsg13_lv_pmos[vdss]
  if length(iup) < 26 or length(source) < 26
    echo "error: up sweep at code $icode is short"
    quit 1
  end
  let icpcenter = iup[17]*1e6
  echo "icp_code{$icode}_ua = $&icpcenter"
  if source[25] < sourcehigh
    let sourcehigh = source[25]
  end
  if source[0] < sourcelow
    let sourcelow = source[0]
  end
  set upplot = $curplot

  alterparam updc=0
  reset
  save i(vsense) @n.xpump.xnsrc.nsg13_lv_nmos[vds] @n.xpump.xnsrc.nsg13_lv_nmos[vdss] @n.xpump.xnsw.nsg13_lv_nmos[vds] @n.xpump.xnsw.nsg13_lv_nmos[vdss]
  dc vforce 0.65 0.90 0.01
  let iup = {$upplot}.iup
  let idn = i(vsense)
  let sink = @n.xpump.xnsrc.nsg13_lv_nmos[vds] - @n.xpump.xnsrc.nsg13_lv_nmos[vdss]
  let cascode = @n.xpump.xnsw.nsg13_lv_nmos[vds] - @n.xpump.xnsw.nsg13_lv_nmos[vdss]
  if length(idn) < 26 or length(sink) < 26 or length(cascode) < 26
    echo "error: dn sweep at code $icode is short"
    quit 1
  end
  if sink[25] < sinkhigh
    let sinkhigh = sink[25]
  end
  if sink[0] < sinklow
    let sinklow = sink[0]
  end
  if cascode[0] < cascodelow
    let cascodelow = cascode[0]
  end
  let mismatch = 200*(iup - idn)/(iup + idn)
  let codemismatch = vecmax(abs(mismatch))
  if codemismatch > worstmismatch
    let worstmismatch = codemismatch
  end
end
echo "updn_mismatch_pct = $&worstmismatch"
let sourcehigh = sourcehigh*1e3
let sourcelow = sourcelow*1e3
let sinkhigh = sinkhigh*1e3
let sinklow = sinklow*1e3
let cascodelow = cascodelow*1e3
echo "source_headroom_090_mv = $&sourcehigh"
echo "source_headroom_065_mv = $&sourcelow"
echo "sink_headroom_090_mv = $&sinkhigh"
echo "sink_headroom_065_mv = $&sinklow"
echo "sink_cascode_headroom_065_mv = $&cascodelow"
.endc
.end

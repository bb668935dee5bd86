reference buffer bench
.include ../circuits/refbuf.sp
.include ../circuits/pfd.sp
.include ../circuits/lockdet.sp

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vref src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rsrc src in 50
vdiv div_source 0 pulse(0 {vdd} 2.1n 60p 60p 9.94n 20n)
rdiv div_source div 50

xdut in out vdd 0 refbuf

* LOADS
* The buffered reference runs 80 um to pfd, lockdet and the sequencer, whose clock tree
* starts at one buffer input.
xpfd out div up upb dn dnb vdd 0 pfd
xlockdet up dn out wide vdd 0 lockdet
cwire out 0 16f
xpclock clock out vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xnclock clock out 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2
cclock clock 0 15f

.option method=trap
.control
set num_threads=1
tran 2p 25n 0 5p

meas tran vddnow find v(vdd) at=1n
let vth = vddnow/2
let vlo = 0.4*vddnow
let vhi = 0.6*vddnow
let tin = -1
let tout = -1
let tlo = -1
let thi = -1
meas tran tin when v(in)=$&vth rise=2
meas tran tout when v(out)=$&vth rise=2
meas tran tlo when v(out)=$&vlo rise=2
meas tran thi when v(out)=$&vhi rise=2
if tin < 0 or tout < 0 or tlo < 0 or thi < 0
  echo "error: reference edge not found"
  quit 1
end
let delay = (tout - tin)*1e12
let slope = (vhi - vlo)/(thi - tlo)*1e-9
echo "refbuf_delay_ps = $&delay"
echo "refbuf_slope_v_per_ns = $&slope"
.endc
.end

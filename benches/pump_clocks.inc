* CLOCK SOURCES
* div sits at offsetlow for three cycles and at offsethigh for the next two, so each
* measured cycle follows one at its own offset. A cycle's charge depends on the offset
* of the cycle before it, by about 0.01 fC for a 25 ps step at code 32.
.param offsetlow=-10p offsethigh=10p
.func divedge(k, offset) {2n + (k - 1)*tper + offset}
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
vdiv divsrc 0 pwl(0 0
+ {divedge(1, offsetlow)} 0 {divedge(1, offsetlow)+100p} {vdd} {divedge(1, offsetlow)+tper/2} {vdd} {divedge(1, offsetlow)+tper/2+100p} 0
+ {divedge(2, offsetlow)} 0 {divedge(2, offsetlow)+100p} {vdd} {divedge(2, offsetlow)+tper/2} {vdd} {divedge(2, offsetlow)+tper/2+100p} 0
+ {divedge(3, offsetlow)} 0 {divedge(3, offsetlow)+100p} {vdd} {divedge(3, offsetlow)+tper/2} {vdd} {divedge(3, offsetlow)+tper/2+100p} 0
+ {divedge(4, offsethigh)} 0 {divedge(4, offsethigh)+100p} {vdd} {divedge(4, offsethigh)+tper/2} {vdd} {divedge(4, offsethigh)+tper/2+100p} 0
+ {divedge(5, offsethigh)} 0 {divedge(5, offsethigh)+100p} {vdd} {divedge(5, offsethigh)+tper/2} {vdd} {divedge(5, offsethigh)+tper/2+100p} 0)
rref refsrc refin 50
rdiv divsrc divin 50
xrefbuf refin refclk vdd 0 refbuf
xdivbuf divin divclk vdd 0 refbuf
cseq refclk 0 15f
cseqdiv divclk 0 15f

Comparator auto-zero loop gain

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* column bias from a 1 uA reference
iref vdda vbn dc 1u
rref vdda vbn 100meg
xmref vbn vbn 0 0 sg13_hv_nmos w=4u l=4u
xsink col ibp vbn 0 colsink

* column at its reset level and ramp held at vss
vcol colsrc 0 {ternary_fcn(vdda < 3.2, 1.08, ternary_fcn(vdda > 3.4, 1.97, 1.5))}
rcol colsrc col 20k
ccol col 0 1p
vramp rampsrc 0 0
rramp rampsrc ramp 1k
cramp ramp 0 5p

* controls through the kit's buffers, az and en held high
vazin azin 0 {vdd}
ven enin 0 {vdd}
xbaz az azin vdd 0 sg13g2_buf_2
xben en enin vdd 0 sg13g2_buf_2

* comparator loaded by the column's inverter
xdut vdd col ramp az en ibp out 0 comparator
xload outb out vdd 0 sg13g2_inv_1

* test currents into the gates and drains of the preamplifier, probed by name
ix 0 xdut.x dc 0 ac 0
id1 0 xdut.d1 dc 0 ac 0
iy 0 xdut.y dc 0 ac 0
id2 0 xdut.d2 dc 0 ac 0

.control
* inject at each gate and drain in turn, one run per node
alter ix acmag=1
ac dec 40 1k 10g
let x_re = real(v(xdut.x))
let x_im = imag(v(xdut.x))
let d1_re = real(v(xdut.d1))
let d1_im = imag(v(xdut.d1))
let y_re = real(v(xdut.y))
let y_im = imag(v(xdut.y))
let d2_re = real(v(xdut.d2))
let d2_im = imag(v(xdut.d2))
wrdata az_inject_x.txt x_re x_im d1_re d1_im y_re y_im d2_re d2_im

alter ix acmag=0
alter id1 acmag=1
ac dec 40 1k 10g
let x_re = real(v(xdut.x))
let x_im = imag(v(xdut.x))
let d1_re = real(v(xdut.d1))
let d1_im = imag(v(xdut.d1))
let y_re = real(v(xdut.y))
let y_im = imag(v(xdut.y))
let d2_re = real(v(xdut.d2))
let d2_im = imag(v(xdut.d2))
wrdata az_inject_d1.txt x_re x_im d1_re d1_im y_re y_im d2_re d2_im

alter id1 acmag=0
alter iy acmag=1
ac dec 40 1k 10g
let x_re = real(v(xdut.x))
let x_im = imag(v(xdut.x))
let d1_re = real(v(xdut.d1))
let d1_im = imag(v(xdut.d1))
let y_re = real(v(xdut.y))
let y_im = imag(v(xdut.y))
let d2_re = real(v(xdut.d2))
let d2_im = imag(v(xdut.d2))
wrdata az_inject_y.txt x_re x_im d1_re d1_im y_re y_im d2_re d2_im

alter iy acmag=0
alter id2 acmag=1
ac dec 40 1k 10g
let x_re = real(v(xdut.x))
let x_im = imag(v(xdut.x))
let d1_re = real(v(xdut.d1))
let d1_im = imag(v(xdut.d1))
let y_re = real(v(xdut.y))
let y_im = imag(v(xdut.y))
let d2_re = real(v(xdut.d2))
let d2_im = imag(v(xdut.d2))
wrdata az_inject_d2.txt x_re x_im d1_re d1_im y_re y_im d2_re d2_im
.endc
.end

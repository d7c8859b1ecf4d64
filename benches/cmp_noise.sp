Comparator noise at the trip point

* The result is an estimate from .noise at the operating point after auto-zero, since ngspice
* has no periodic noise analysis. The sampled kT/C and the ramp's noise are added in the script.

.param vcol0 = {ternary_fcn(vdda < 3.2, 1.08, ternary_fcn(vdda > 3.4, 1.97, 1.5))}
.param vx = 0.6 vy = 0.6 azlevel = {vdd}

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* bias from a 1 uA reference; the sink's column leg goes to a quiet node
iref vdda vbn dc 1u
rref vdda vbn 100meg noisy=0
xmref vbn vbn 0 0 sg13_hv_nmos w=4u l=4u
vsinkcol sinkcol 0 {vcol0}
xsink sinkcol ibp vbn 0 colsink

* column and ramp through noiseless source impedances, so only the comparator's noise is counted
vcol colsrc 0 dc {vcol0} ac 1
rcol colsrc col 20k noisy=0
ccol col 0 1p
vramp rampsrc 0 0
rramp rampsrc ramp 1k noisy=0
cramp ramp 0 5p

* controls through the kit's buffers
vazin azin 0 {azlevel}
venin enin 0 {vdd}
xbaz az azin vdd 0 sg13g2_buf_2
xben en enin vdd 0 sg13g2_buf_2

* comparator loaded by the column's inverter
xdut vdd col ramp az en ibp out 0 comparator
xload outb out vdd 0 sg13g2_inv_1

* hold x and y at their az values once az opens
* 30 Mohm puts their corner under the band and keeps the drop of the extracted core's leakage at ff_hot near 0.3 mV.
vholdx holdx 0 {vx}
rholdx holdx xdut.x 30meg noisy=0
vholdy holdy 0 {vy}
rholdy holdy xdut.y 30meg noisy=0
itest 0 xdut.x dc 0 ac 0
itesty 0 xdut.y dc 0 ac 0

.control
* find the trip point with az closed
op
let trip_x = v(xdut.x)
let trip_y = v(xdut.y)
let diode_x = v(xdut.d1)
set tripx = $&trip_x
set tripy = $&trip_y
set diodex = $&diode_x
alterparam vx = $tripx
alterparam vy = $tripy
alterparam azlevel = 0
reset

* check that the held operating point matches the az one
op
let held_x = v(xdut.x) - $tripx
let held_d = v(xdut.d1) - $diodex
set heldx = $&held_x
set heldd = $&held_d
setplot new
let held = vector(2)
let held[0] = $heldx
let held[1] = $heldd
wrdata hold.txt held

* preamplifier output noise referred to the column
noise v(xdut.d1, xdut.d2) vcol dec 20 1k 1g
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum

* capacitance at x and y, and the column's share of x
* Measure above 400 kHz. Below it the drawn core's coupling from its later stages back to x reads as
* a negative capacitance of some 10 %, since the held comparator sits at its trip point.
ac dec 5 400k 2.5meg
let share = mag(v(xdut.x))
wrdata share.txt share
alter vcol acmag = 0
alter itest acmag = 1
ac dec 5 400k 2.5meg
let zx = mag(v(xdut.x))
wrdata cap_x.txt zx
alter itest acmag = 0
alter itesty acmag = 1
ac dec 5 400k 2.5meg
let zy = mag(v(xdut.y))
wrdata cap_y.txt zy
.endc
.end

dipslope analog power-down current

.include $ROOT/ip/column.spice

* Supplies, each analog one apart, rising from zero. The run starts with uic
* from every node at 0 V, since an operating point with cut stacks and
* latches does not converge reliably.
Vdda vdda 0 PWL(0 0 50n {vdda})
Vramp vdda_ramp 0 PWL(0 0 50n {vdda})
Vddc vddc 0 PWL(0 0 50n {vdd})
Vdd vdd 0 PWL(0 0 50n {vdd})

* Run 2 us awake with az closed, as in the wake phase, then power down.
* Every control falls with en, as the logic forces them when pd is asserted.
.param tpd=2u
Vctl ctl 0 PWL(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)
Rctl ctl ctl_r 1k
Vzero zero 0 0
XDUT vdda vdda_ramp vddc vdd vdda vddc vdda vddc 0 iref pd zero ctl_r ctl_r zero ctl_r zero decision_n col ramp vbn
+ column

* reference current off while pd is asserted, behind its source impedance
Iref vdda iref PWL(0 1u {tpd} 1u {tpd+100n} 0)
Rref iref 0 50Meg
Cref iref 0 0.5p

* Every node gets 100 TOhm to ground. It adds under 0.04 pA a node.
.option rshunt=1e14

* photodiode
XCPD pd 0 cap_cmim w=3.65u l=3.65u

.control
save @Vdda[i] @Vramp[i] @Vddc[i]
tran 5n 40u 0 5n uic
meas tran ivdda avg @Vdda[i] from=30u to=40u
meas tran iramp avg @Vramp[i] from=30u to=40u
meas tran ivddc avg @Vddc[i] from=30u to=40u
let vdda_na = -ivdda * 1e9
let ramp_na = -iramp * 1e9
let core_na = -ivddc * 1e9
let total_na = vdda_na + ramp_na + core_na
echo "current_na = $&total_na"
echo "vdda_na = $&vdda_na"
echo "ramp_na = $&ramp_na"
echo "core_na = $&core_na"
.endc
.end

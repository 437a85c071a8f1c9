* Trim comparator design bench, typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/comparator.spice

.param vsupply=1.2
.temp 27
.options method=gear reltol=1e-4

* Supplies
VDDA vdda 0 {vsupply}
VDDD vddd 0 {vsupply}
VSS vss 0 0

* Tail bias, as in the bias block
IBT vdda vbt 10u
XMBT vbt vbt vss vss sg13_lv_nmos w=2u l=1u

* Trim nodes
* Normal mode until 200 ns (33 uA into TRIMN only), then trials of 50 ns. TRIMN
* holds REF plus pedestal. Each half-word trial (0.25 uA) follows a calDAC MSB step
* (31 uA) the other way, and each 0.1 mV trial (0.083 uA) follows a one-word step
* (0.49 uA) the other way. Cycles 0 and 1 are the start, 2 to 9 run straight and
* 10 to 17 crossed. Normal mode returns at 1100 ns.
ITRIMN trimn vss PWL(0 33u 200n 33u 200.1n 156u 1100n 156u 1100.1n 33u)
ITRIMP trimp vss PWL(0 0 200n 0
+ 200.1n 187u 300n 187u
+ 300.1n 187u 350n 187u 350.1n 155.75u 400n 155.75u 400.1n 125u 450n 125u 450.1n 156.25u 500n 156.25u
+ 500.1n 155.51u 550n 155.51u 550.1n 156.083u 600n 156.083u 600.1n 156.49u 650n 156.49u 650.1n 155.917u 700n 155.917u
+ 700.1n 187u 750n 187u 750.1n 155.75u 800n 155.75u 800.1n 125u 850n 125u 850.1n 156.25u 900n 156.25u
+ 900.1n 155.51u 950n 155.51u 950.1n 156.083u 1000n 156.083u 1000.1n 156.49u 1050n 156.49u 1050.1n 155.917u
+ 1100n 155.917u 1100.1n 0)
CTRIMP trimp vss 1p
CTRIMN trimn vss 1p

* Controls through 500 ohm
VEN enable_source vss PWL(0 0 200n 0 200.1n {vsupply} 1100n {vsupply} 1100.1n 0)
REN enable_source cmp_en 500
VCHOP chop_source vss PWL(0 0 700n 0 700.1n {vsupply})
RCHOP chop_source cmp_chop 500
VSTROBE strobe_source vss PULSE(0 {vsupply} 225n 100p 100p 24.9n 50n 18)
RSTROBE strobe_source strobe 500

XC trimp trimn cmp_out cmp_en cmp_chop strobe vbt vdda vddd vss comparator
CLOAD cmp_out vss 20f

.control
set num_threads=1
save v(cmp_out) v(strobe) v(trimp) v(trimn) v(xc.loada) v(xc.loadb) v(xc.pre_p) v(xc.pre_m)
+ v(xc.out_a) v(xc.out_b) v(vddd) i(vdda) i(vddd)
tran 0.2n 1300n
meas tran vdd find v(vddd) at=1n

* normal mode: supply current besides the 33 uA trim load and the 10 uA bias source
meas tran idda_normal avg i(vdda) from=150n to=199n
meas tran iddd_normal avg i(vddd) from=150n to=199n
let idda_static = -idda_normal - 33e-6 - 10e-6
let iddd_static = -iddd_normal
meas tran idda_after avg i(vdda) from=1250n to=1300n
meas tran iddd_after avg i(vddd) from=1250n to=1300n
let idda_static_after = -idda_after - 33e-6 - 10e-6
let iddd_static_after = -iddd_after
print idda_static iddd_static idda_static_after iddd_static_after

* trim mode levels at balance
meas tran load_a find v(xc.loada) at=349n
meas tran load_b find v(xc.loadb) at=349n
meas tran pre_cm find v(xc.pre_p) at=349n
meas tran idda_trim avg i(vdda) from=300n to=400n
meas tran iddd_trim avg i(vddd) from=300n to=400n

* decisions, sampled at the end of each evaluate phase
* A failed measure keeps its old value, so each one is cleared first and a miss
* counts as an error.
let expect = vector(18)
compose expect values 0 0 0 1 1 0 1 0 0 1 1 0 0 1 0 1 1 0
let cycle = 2
let errors = 0
let worst_decision = 0
let worst_kick = 0
let worst_kick_late = 0
let out_diff = abs(v(xc.out_a) - v(xc.out_b))
let load_diff = v(xc.loada) - v(xc.loadb)
while cycle lt 18
  let t_strobe = 200e-9 + cycle * 50e-9 + 25e-9
  let t_sample = t_strobe + 24.5e-9
  let t_before = t_strobe - 0.2e-9
  let t_window = t_strobe + 24e-9
  let out_sample = -1
  let t_decide = -1
  let t_commit = -1
  meas tran out_sample find v(cmp_out) at=$&t_sample
  meas tran t_decide when out_diff=0.6 rise=1 td=$&t_strobe
  meas tran t_commit when out_diff=0.1 rise=1 td=$&t_strobe
  if (out_sample lt 0) or (t_decide lt t_strobe) or (t_commit lt t_strobe)
    let errors = errors + 1
    echo no decision in cycle $&cycle
  else
    if (out_sample gt vdd/2) ne expect[cycle]
      let errors = errors + 1
      echo decision error in cycle $&cycle
    end
    let decision = t_decide - t_strobe
    if decision gt worst_decision
      let worst_decision = decision
    end

    * kickback at the load nodes up to the commit, small inputs only
    meas tran diff_before find load_diff at=$&t_before
    meas tran diff_max max load_diff from=$&t_strobe to=$&t_commit
    meas tran diff_min min load_diff from=$&t_strobe to=$&t_commit
    let kick = max(abs(diff_max - diff_before), abs(diff_min - diff_before))
    if (abs(diff_before) lt 1e-3) and (kick gt worst_kick)
      let worst_kick = kick
    end

    * and over the whole evaluate phase
    meas tran diff_max max load_diff from=$&t_strobe to=$&t_window
    meas tran diff_min min load_diff from=$&t_strobe to=$&t_window
    let kick = max(abs(diff_max - diff_before), abs(diff_min - diff_before))
    if kick gt worst_kick_late
      let worst_kick_late = kick
    end
  end
  let cycle = cycle + 1
end
print errors worst_decision worst_kick worst_kick_late
print load_a load_b pre_cm idda_trim iddd_trim
.endc

.end

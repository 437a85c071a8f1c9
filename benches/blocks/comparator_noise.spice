* Trim comparator noise estimate from .noise

.options method=gear reltol=1e-4

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSS vss 0 0
IBT vdda vbt 10u
XMBT vbt vbt vss vss sg13_lv_nmos w=2u l=1u

* Balanced trim trial
* The strobe is low at the operating point, so .ac and .noise see the latch in
* reset. The single strobe edge at 5 ns is for the latch integration time.
ITRIMP trimp vss DC 156u AC 1
ITRIMN trimn vss DC 156u
CTRIMP trimp vss 1p
CTRIMN trimn vss 1p
VEN cmp_en vss {vddd}
VCHOP cmp_chop vss 0
VSTROBE strobe_source vss PULSE(0 {vddd} 5n 100p 100p 20n 50n)
RSTROBE strobe_source strobe 500

XC trimp trimn cmp_out cmp_en cmp_chop strobe vbt vdda vddd vss comparator
CLOAD cmp_out vss 20f

* Latch input pair on its own
* Gates at the preamplifier output level, drains held 0.2 V below VDDD and the tail
* on, as early in the integration phase. The drain current difference is read
* through zero-volt sources.
VGATEA gate_a vss DC 0.8 AC 1
VGATEB gate_b vss 0.8
VDRAINA drain_bias drain_a 0
VDRAINB drain_bias drain_b 0
VDRAIN drain_bias vss {vddd - 0.2}
XLI drain_a drain_b gate_a gate_b vddd vss comparator_latch_input
HDIFFA diff_half vss VDRAINA 1
HDIFFB diff_out diff_half VDRAINB -1

.control
set num_threads=1
op
let pre_level = v(xc.pre_p)
print v(xc.loada) v(xc.loadb) v(xc.pre_p) v(xc.pre_m) v(xc.tail)
alter vgatea dc = $&pre_level
alter vgateb dc = $&pre_level

* latch input pair density at 100 MHz, above its flicker corner
noise v(diff_out) VGATEA dec 10 1meg 1g
setplot noise1
let density = inoise_spectrum[20]
let density_frequency = frequency[20]
set latch_density = "$&density"
print density_frequency density

* preamplifier gain and bandwidth
ac dec 10 1k 10g
let gain = mag(v(xc.pre_p) - v(xc.pre_m)) / mag(v(xc.loada) - v(xc.loadb))
let output = mag(v(xc.pre_p) - v(xc.pre_m))
meas ac gain_low find gain at=10k
meas ac output_low find output at=10k
let half = output_low / sqrt(2)
meas ac bandwidth when output=half fall=1
set gain_low = "$&gain_low"

* preamplifier output noise over the band that a 7 us trim can see
noise v(xc.pre_p, xc.pre_m) ITRIMP dec 20 10k 10g
let preamp_rms = onoise_total / $gain_low
set preamp_rms = "$&preamp_rms"

* latch integration time: strobe edge to the outputs falling by 0.3 V
tran 5p 12n
let out_level = (v(xc.out_a) + v(xc.out_b)) / 2
meas tran vdd find v(vddd) at=1n
let out_level_end = vdd - 0.3
meas tran t_strobe when v(strobe)=0.6 rise=1
meas tran t_integrated when out_level=out_level_end fall=1

* Integrating white noise over T gives a variance of density^2 / (2 T). The latch
* part is referred to the trim load nodes through the preamplifier gain.
let gain_low = $gain_low
let preamp_rms = $preamp_rms
let integration = t_integrated - t_strobe
let latch_rms = $latch_density / sqrt(2 * integration)
let latch_at_input = latch_rms / gain_low
let total_rms = sqrt(preamp_rms^2 + latch_at_input^2)
print gain_low preamp_rms integration latch_rms latch_at_input total_rms
.endc

.end

Nuncal switch row alone: OUTP and OUTN capacitance with every switch of one side on, extracted row

* supplies, and outputs and trim nodes held 0.1 V under VDDA
VD VDDD 0 {vddd}
VOP OUTP 0 DC {vdd - 0.1} AC 1
VON OUTN 0 DC {vdd - 0.1} AC 0
VTP TRIMP 0 {vdd - 0.1}
VTN TRIMN 0 {vdd - 0.1}

* every D input from one source, with T, CLK and CMP_EN low, so every latch is open
VDATA D 0 {vddd}

XROW OUTP OUTN TRIMP TRIMN CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15
+ CL0 CL1 CL2 CL3 CL4 CL5 CB0 CB1 CB2 CB3 CB4 CB5 CB6
+ D D D D D D D D D D D D D D D 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ D D D D D D 0 D D D D D D D 0 0 0 0 0 0 0
+ 0 0 STROBE VDDD 0 switch_row

* each common-source node sinks its source's normal current, 64 I_u for an MSB unit, 2^b I_u for
* LSB bit b and 2^b / 4 I_u for calibration bit b (I_u = 2 mA / 1024)
.param iu = 1.953125u
ICM1 CM1 0 {64 * iu}
ICM2 CM2 0 {64 * iu}
ICM3 CM3 0 {64 * iu}
ICM4 CM4 0 {64 * iu}
ICM5 CM5 0 {64 * iu}
ICM6 CM6 0 {64 * iu}
ICM7 CM7 0 {64 * iu}
ICM8 CM8 0 {64 * iu}
ICM9 CM9 0 {64 * iu}
ICM10 CM10 0 {64 * iu}
ICM11 CM11 0 {64 * iu}
ICM12 CM12 0 {64 * iu}
ICM13 CM13 0 {64 * iu}
ICM14 CM14 0 {64 * iu}
ICM15 CM15 0 {64 * iu}
ICL0 CL0 0 {1 * iu}
ICL1 CL1 0 {2 * iu}
ICL2 CL2 0 {4 * iu}
ICL3 CL3 0 {8 * iu}
ICL4 CL4 0 {16 * iu}
ICL5 CL5 0 {32 * iu}
ICB0 CB0 0 {0.25 * iu}
ICB1 CB1 0 {0.5 * iu}
ICB2 CB2 0 {1 * iu}
ICB3 CB3 0 {2 * iu}
ICB4 CB4 0 {4 * iu}
ICB5 CB5 0 {8 * iu}
ICB6 CB6 0 {16 * iu}

.control
set num_threads=1
set failed = 0

* every switch of the P side on, then of the N side. A node whose switch did not turn on is
* pulled far below ground by its sink, so each operating point is checked before it is used.
foreach side 1 2
  if $side = 2
    alter vdata dc = 0
  end
  op
  foreach node cm1 cm2 cm3 cm4 cm5 cm6 cm7 cm8 cm9 cm10 cm11 cm12 cm13 cm14 cm15 cl0 cl1 cl2 cl3 cl4 cl5 cb0 cb1 cb2 cb3 cb4 cb5 cb6
    let level = v($node)
    if level < 0.1 or level > v(vddd)
      echo "switch_row_cap: side $side, $node at $&level V, its switch is not on"
      set failed = 1
    end
  end
  alter @vop[acmag] = 1
  alter @von[acmag] = 0
  ac lin 1 100meg 100meg
  alter @vop[acmag] = 0
  alter @von[acmag] = 1
  ac lin 1 100meg 100meg
end

* capacitance from the current into each held output, C = -Im(I) / (2 pi f V), in fF
let to_ff = 1e15 / (2 * pi * 100e6)
let outp_cap_ff = -imag(ac1.vop#branch) * to_ff
let outn_off_cap_ff = -imag(ac2.von#branch) * to_ff
let outp_off_cap_ff = -imag(ac3.vop#branch) * to_ff
let outn_cap_ff = -imag(ac4.von#branch) * to_ff
let cap_mismatch_ff = outp_cap_ff - outn_cap_ff
if $failed eq 0
  echo "outp_cap_ff = $&outp_cap_ff"
  echo "outn_cap_ff = $&outn_cap_ff"
  echo "outp_off_cap_ff = $&outp_off_cap_ff"
  echo "outn_off_cap_ff = $&outn_off_cap_ff"
  echo "cap_mismatch_ff = $&cap_mismatch_ff"
end
.endc
.end

# eucvec: 1 GHz, 6-bit vector-modulator phase shifter (SKY130)

eucvec is the complex weight of one antenna element in an adaptive-antenna receiver: it turns a
single-ended 1 GHz input into a differential output advanced by k x 5.625 deg, k = 0..63, with a
nearly constant gain. One copy sits in each element's path. Analog blocks on sky130 1.8 V devices;
the decoder on sky130_fd_sc_hd. **Every error in this datasheet is untrimmed**: no calibration of
any kind is applied to any figure.

- 360 deg in 64 steps of 5.625 deg by constant-amplitude vector summation: a polyphase filter
  makes quadrature, four differential pairs (I+, I-, Q+, Q-) add I and Q, and two 7-bit current
  DACs set their tails from a table of the pairs' measured transconductance.
- RMS phase error @CI_PHASE@ deg, RMS gain variation @CI_GVAR@ dB, gain +@CI_GMIN@ dB or more,
  HD3 @CI_HD3@ dBc or less, NF @CI_NF@ dB or less at the three corners (extracted core).
- Test mode: either DAC to the ITEST pin, read within @CI_ITEST@ % of the in-circuit tail current
  with mismatch; a production phase table from those readings (model/phase_table.py).
- A Verilog-A model (OpenVAF) with the analog top's ports, held within @CI_MODEL@ deg of the
  transistors in every state at every corner, with the output's settling after a word step.
- Registered decoder: one register stage, synchronous word, asynchronous reset with a two-flop
  synchronised release; the clock may stop between word updates.

## Block diagram

```
           +------- eucvec_s2d -------+  MIM  VBCORE (bias resistors)
 RFIN -----| MIM -> common-gate  -> P |--||--+--> eucvec_ppf ==IP/IM/QP/QM==> eucvec_vm (drawn)
 (50 ohm   |   \-> common-source -> N |--||--+    2 staggered RC stages        I+ I- Q+ Q- LVT pairs,
  source)  | noise-cancelling balun,  |           (0.83 / 1.18 GHz)          shared poly loads (VDDC),
           | poly loads (VDD)         |                                      tails <- DAC_I, DAC_Q
           +--------------------------+                                      (7 bit, cascoded,
                  IREF -> eucvec_bias -> VBN, VCAS, VBIN, VBCORE (replicas)   steering, one-hot
                                                                              routes) -> ITEST
 CLK RSTN PH[5:0] TM TSEL -> eucvec_dec (SystemVerilog, VDDD/VSSD)          core OUTP/OUTN
        -> CI[6:0] CQ[6:0] EIP EIN EIT EQP EQN EQT                          -> eucvec_buf -> OUTP, OUTN
```

State k = PH = 16q + m (quadrant q, m = 0..15). T[j], j = 0..16, is the code whose axis
transconductance is cos(j x 5.625 deg) of full scale: T = 127 126 121 114 106 96 86 75 65 54 45
35 27 19 12 6 0, measured at tt from the pairs' gm at the core's ports (scripts/table.py).

| q | CI | I route | CQ | Q route |
|---|---|---|---|---|
| 0 | T[m] | EIP | T[16-m] | EQP |
| 1 | T[16-m] | EIN | T[m] | EQP |
| 2 | T[m] | EIN | T[16-m] | EQN |
| 3 | T[16-m] | EIP | T[m] | EQN |

## Pins

| pin | type | dir | description | min | typ | max |
|---|---|---|---|---|---|---|
| RFIN | signal | in | single-ended RF; the common-gate device's source through 16 pF is the 50 ohm match (S11 -11.2 to -12.1 dB); held at 0 V DC by 20 kohm | | 0 V DC | |
| OUTP, OUTN | signal | out | differential RF to the next stage, source followers; characterised into 200 fF a side and 5 kohm differential | | 0.65 V DC (tt) | |
| IREF | analog | in | reference current into the bias diode | @OP_IREF_MIN@ uA | 100 uA | @OP_IREF_MAX@ uA |
| ITEST | analog | out | test current pin: in test mode the selected DAC's current flows into it; the tester holds it at a fixed level | @OP_VT_MIN@ V | 0.6 V | @OP_VT_MAX@ V |
| CLK | digital | in | decoder clock, VDDD levels | | 100 MHz | 100 MHz |
| RSTN | digital | in | reset, active low: asserts at once, releases through a two-flop synchroniser | | | |
| PH[5:0] | digital | in | phase word k, synchronous to CLK | | | |
| TM, TSEL | digital | in | test mode; test select (0: DAC_I, 1: DAC_Q), synchronous to CLK | | | |
| VDD | power | | analog supply | 1.62 V | 1.8 V | 1.98 V |
| VDDC | power | | the core's load resistors only; the same rail as VDD on its own pin, so the in-circuit tail current can be read | VDD - 50 mV | VDD | VDD + 50 mV |
| VSS | ground | | analog ground | | 0 V | |
| VDDD, VSSD | power, ground | | the decoder's cells (sky130_fd_sc_hd) | 1.62 V | 1.8 V | 1.98 V |

Inside eucvec the decoder's outputs CI[6:0], CQ[6:0], EIP, EIN, EIT, EQP, EQN and EQT drive the
core's input inverters; spice/eucvec.spice, the analog top, has them as inputs.

## Operating conditions

| condition | min | typ | max | note |
|---|---|---|---|---|
| VDD, VDDC, VDDD | 1.62 V | 1.8 V | 1.98 V | VDDC within 50 mV of VDD (crossings, outside CI) |
| temperature | -40 C | 27 C | 85 C | |
| process | ss | tt | ff | sf and fs at the crossings (outside CI) |
| IREF | @OP_IREF_MIN@ uA | 100 uA | @OP_IREF_MAX@ uA | @OP_IREF_NOTE@ |
| tester's ITEST level | @OP_VT_MIN@ V | 0.6 V | @OP_VT_MAX@ V | @OP_VT_NOTE@ |
| RF source | | 50 ohm | | |
| output load | | 200 fF a side to VSS, 5 kohm differential | | the benches' model of the next stage |
| CLK | | 100 MHz | | may stop between word updates |

@OP_TEXT@

## Results

@RESULTS@

## Curves

@CURVES@

## Settling after a word step

@SETTLING@

## ITEST and the production phase table

@ITEST@

## The Verilog-A model

@MODEL@

## The decoder

@DECODER@

## Layout

![eucvec_vm layout](plots/eucvec_vm_layout.png)

@LAYOUT@

## Rows that do not apply

The specification asks for each feedback amplifier's stability and each self-biased block's
start-up. eucvec has neither: every bias level is a passive replica fed from IREF (eucvec_bias:
diodes, a follower, resistors, mirrors; no loop and no amplifier), and no block closes a loop.
With no such block there is no stability or start-up row. The power-up row (powerup bench: VDD,
VDDC and IREF ramp in 10 ns with the RF on) shows that the output settles to 1 deg and 0.1 dB
within @CI_POWERUP@ ns at the three corners.

## Special cases

- **The decoder's clock.** Its tenth harmonic falls on the 1 GHz carrier. The decoder has its own
  supply pins, and the clock may stop between word updates: the outputs hold.
- **Co-simulated logic draws no current.** In the transient benches the decoder acts through
  ngspice's d_cosim (Icarus), which draws no supply current: the power row is the analog pins'
  alone.
- **Noise.** ngspice has no periodic noise analysis and its devices are silent in transient: NF
  is a .noise figure at each static state, an estimate for a circuit whose word changes.
- **An axis at code 0 still routes.** Its tail floats with the route switch on and the DAC off;
  at hot, low-supply crossings that cost up to 0.5 deg in four states (design review C1).

@DESIGN@

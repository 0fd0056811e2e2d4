# DCO phase noise

The jitter budget gives the DCO at most -97 dBc/Hz at 1 MHz from 800 MHz, with a flicker corner of at
most 300 kHz. The ring's frequency follows the current in its starve devices, and that current is the
bias block's 20 uA multiplied by about 290 in two mirror steps (into nref and the fine DAC, then into
pbias and nbias). The fractional noise of every current in that chain therefore reaches the ring as
fractional frequency noise, scaled by the ring's sensitivity (about 0.24 of a relative change in its
current near 800 MHz). The ring's own devices add up to about -107 dBc/Hz, so nearly all of the noise
comes from the bias chain.

Every figure below comes from the dco_noise bench on schematics at band 21 and fine 482 at tt (near
800 MHz), and is an estimate from the impulse sensitivity and `.noise`, not a noise simulation. The
parts are thermal and flicker at 1 MHz.

| Attempt | What changed | L(1 MHz) | Thermal, flicker | Flicker corner | f |
|---|---|---|---|---|---|
| 0 | The tree as it stood: bias_core feeds both the TDC and the DCO | -78.7 dBc/Hz | -80.9, -82.6 | 649 kHz | 800.2 MHz |
| 1 | An RC filter on a mirror gate, worked out by hand only | | | | |
| 2 | Eight bias_core copies on one shared gate line feed the DCO alone | -84.4 dBc/Hz | -87.4, -87.5 | 968 kHz | 800.2 MHz |
| 3 | As 2, with the DCO's own mirrors sized for flicker (below) | -85.8 dBc/Hz | -88.1, -89.6 | 660 kHz | 803.3 MHz |
| 4 | As 3, the eight copies drawn as one leaf (bias_dco) at L = 4 um, and nref at 40 uA | -85.3 dBc/Hz | -86.5, -91.5 | 264 kHz | 775.1 MHz |
| 5 | bias_dco redesigned for a larger voltage across its resistor (below) | -89.5 dBc/Hz | -91.5, -93.8 | 558 kHz | 801.8 MHz |
| 6 | As 5, with K = 32 in bias_dco, the DAC's reference at 40 uA into 160 units, and the nbias diode at twice its length and width | -88.5 dBc/Hz | -90.3, -93.0 | 505 kHz | 767.4 MHz |
| 7 | As 6, with the nbias diode as before | -90.1 dBc/Hz | -92.2, -94.3 | 590 kHz | 802.6 MHz |

Attempt 7 was 11.4 dB better than the tree it started from and still 6.9 dB short of the budget at tt.
Its own reference was later taken out of the tree again, because the whole sign-off run with it took 236
CPU minutes against a budget of 200, and the DCO went back to attempt 0's bias chain until the gate
filter below (attempts 8 to 10). At the other corners it was run at codes near 800 MHz on the new tuning curves, because the
DCO's current moved there (below).

| Corner | Codes | f | L(1 MHz) before | L(1 MHz) now | Flicker corner before, now |
|---|---|---|---|---|---|
| tt, 27 C | band 21, fine 482 | 802.6 MHz | -78.7 dBc/Hz | -90.1 dBc/Hz | 649, 590 kHz |
| ss, 125 C | band 26, fine 600 | 806.4 MHz | -81.9 dBc/Hz | -92.5 dBc/Hz | 433, 398 kHz |
| ff, -40 C | band 12, fine 600 | 801.8 MHz | -73.2 dBc/Hz | -87.9 dBc/Hz | 927, 782 kHz |

The figures before were taken at the old lock codes (ss band 25, fine 701; ff band 15, fine 562), which
now give 777 and 848 MHz. The flicker corner is still over 300 kHz at tt and ff. It falls only as fast as
the flicker parts fall against the thermal ones, and most of the work here cut the thermal parts.

The DCO draws 5.70 mW at 802 MHz at tt (band 21, fine 482), against 5.57 mW before, because nref and the
DAC's reference now carry 40 uA each. Both figures are over the plan's 5 mW. The bias block draws
0.26 mW at tt, against 0.11 mW before, and 0.14 to 0.24 mW in the bias bench over corners and
temperature.

## Start-up

From a 100 ns supply ramp at tt, the DCO's first edge comes 263 ns after the ramp begins, and it is within
0.5% of its final frequency at 0.5 us and within 0.013% (about one fine code) at 0.9 us. At ss and -40 C
(1.71 V) the first edge comes at 362 ns, and the error is 0.79% at 0.5 us, 0.06% at 0.9 us and 0.004% at
1.0 us. The slow node is bias_dco's vn, which carries about 17 pF of gate (MN2 at K = 32 and L = 4 um) and
settles with a time constant of about 130 ns at tt. Attempt 3, with eight small cores, was within 0.1%
at 0.24 us. These runs are ngspice transients of the DCO with the bias block and its dco_noise load,
outside the benches.

## Fine step response

A 16-code step of the fine code at band 21 and fine 482 (tt, through the testbench's 1 kOhm with a 50 ps
edge) moves the DCO by 2.61 MHz. Its frequency reaches 99.5% of the step in the first 5 ns, dips to 93.7%
15 to 20 ns after the step and comes back with a time constant of about 18 ns (98.5% after 40 ns). The
tree before these changes overshot to 117.7% and came back with a time constant of about 14 ns. Both
tails most likely come from the fine code's step coupling into the mirror gates behind pbias. The new
bias chain made the tail smaller (6% against 18% of the step) with a similar time constant. These runs
are ngspice transients outside the benches (run folder exp, step_old.sp and step_cut7.sp).

## Attempt 1: RC filter on a mirror gate

A filter must not slow the start step of 1 us, so its time constant is at most about 150 ns, and its pole
sits near 1 MHz, where it takes off only about 3 dB. With the few picofarads that fit, R is 50 to 75 kOhm,
and that resistor's own noise at the mirror gate is about 25 nV/sqrt(Hz) at 1 MHz. With the mirror at a
gm/I of 10 this alone is about -89 dBc/Hz at the ring, worse than what the filter removes. The filter
was dropped without a simulation. A pole far enough below 1 MHz to help would need several microseconds
to settle.

## Attempts 2 and 3: a separate, averaged reference

The bench's ranking put bias_core's diode (xbias.xcore.xmn1) first at -81.2 dBc/Hz, and the rest of
bias_core at about -90 each. In a beta multiplier with K = 4 the diode's gate noise reaches vn about three
times over, and only 86 mV falls across the resistor, so the core's fractional noise is high. The TDC keeps
bias_core and its own output, so the TDC's bias is untouched. For the DCO, eight copies of bias_core on one
line average their uncorrelated noise and give 8.1 dB less from the bias block (attempt 2).

Attempt 3 sized the DCO's own mirrors for flicker, keeping every W/L and so every current. The ibias
diode, the nref mirror and the DAC's reference mirror went from L = 1 to 2 um, the nref diode and the
base-current mirror to L = 3 um, and the DAC's reference diode from 20 to 80 units at 20 uA (M8 from one
unit to four), so the DAC's LSB stays 250 nA. The DCO's bias chain went from -88.0 to -91.6 dBc/Hz. The
frequency rose by 0.4%.

A run from a 100 ns supply ramp showed the DCO within 0.1% of its final frequency 240 ns after the ramp
began and within 0.002% at 280 ns, well inside the 1 us start step (ngspice transient of the DCO with the
bias block, tt, run folder exp, start_new.sp).

## Attempt 4: one leaf at L = 4 um

Drawing the eight copies as one leaf at twice the length (same W/L) cut their flicker as expected, but the
longer devices moved the core's balance. Only 80 mV fell across the resistor, the output fell to 18.1 uA,
and the thermal part rose by 1.6 dB. The frequency fell to 775 MHz. It was dropped.

## Attempt 5: a larger voltage across the resistor

We swept the reference alone, reading the fractional noise at 1 MHz of the current that it drives into the
DCO's ibias diode (`.noise`, tt). The figures are relative, because they leave out the ring's sensitivity.

| Reference | Output | Across R | Fractional noise at 1 MHz |
|---|---|---|---|
| bias_core alone | 20.7 uA | 86 mV | -121.6 dB |
| eight bias_core copies (attempt 2) | 20.7 uA | 86 mV | -129.4 dB |
| eight copies at L = 4 um (attempt 4) | 18.1 uA | 80 mV | -130.4 dB |
| K = 16, W/L 2 at L = 4 um, R 48 um, four units | 20.3 uA | 144 mV | -131.4 dB |
| K = 16, W/L 1 at L = 4 um, R 60 um, two units | 20.5 uA | 171 mV | -133.6 dB |
| K = 16, W/L 1 at L = 4 um, R 60 um, four units (kept) | 20.5 uA | 171 mV | -135.3 dB |
| K = 16, W/L 1 at L = 4 um, R 60 um, eight units | 20.5 uA | 171 mV | -136.4 dB |
| K = 32, W/L 1 at L = 4 um, R 66 um, four units (attempt 7) | 20.6 uA | 189 mV | -136.1 dB |
| K = 32, as above with MN2 at L = 2 um | 20.2 uA | 185 mV | -135.0 dB |

A narrower diode runs in stronger inversion and a larger K puts more of the gate voltage across the
resistor, which both lower the noise. The price is that the current follows the mobility more than
bias_core does. Over corners and temperature the kept reference gives 15.4 to 18.6 uA at ss (bias_core
18.4 to 23.1 uA), 21.1 to 25.1 uA at ff (18.2 to 22.8 uA) and 19.3 to 22.0 uA at tt from -40 to 125 C.
The W/L 2 version tracks bias_core within 7% but is 3.9 dB noisier. Eight units gain only 1.1 dB
over four, for another 80 uA, so four were kept, with 80 uA in the core. In attempt 7 (K = 32) the
bias bench reads 19.5 to 22.1 uA at tt, 15.3 to 18.6 uA at ss and 22.3 to 25.4 uA at ff over -40 to
125 C, where bias_core gives 17.1 to 22.3 uA everywhere.

With attempt 5 the nref diode also runs at 40 uA (two units, and M2 eight units), which took its part
from -97.1 to -99.9 dBc/Hz.

## Attempts 6 and 7: K = 32 and a quieter DAC reference

At ff and -40 C the reference's diode was still the largest part (-90.9 dBc/Hz), because the core runs
there with only 161 mV across its resistor. With K = 32 and the resistor at 66 um the sweep above gives
-136.1 dB at tt and -134.8 dB at ff and -40 C, against -135.3 and -132.6 dB for K = 16, for the same
current. The DAC's reference mirror went to 40 uA (M8 eight units) into a 160-unit diode, so the LSB is
still 250 nA. Attempt 6 also drew the nbias diode at 11.2/0.6 instead of 5.6/0.3 for a quarter of its
flicker, but at L = 0.6 um its threshold no longer matches the ring's 0.3 um starve device, nbias fell and
the DCO ran at 767 MHz at its 800 MHz codes, so that change was dropped (attempt 7).

## Where the rest is

At tt the largest parts after attempt 7 are the reference's output device (xbias.xdco.xmn5, -95.6 dBc/Hz),
the nbias diode's flicker (xdco.xbias.xm7, -98.1), the DCO's ibias diode (xm1, -98.7), the reference's
diode (xbias.xdco.xmn1, -99.3) and the nref diode (xm3, -99.9). Most of these carry the 20 uA that crosses
from the bias block to the DCO, where a device at a gm/I of 5 to 10 reaches -95 to -99 dBc/Hz on its own
thermal noise. Reaching -97 dBc/Hz in all would need each of about six such parts near -105. That needs
the crossing current several times larger (the bias bench holds it to 10 to 40 uA) or source
degeneration of the output device and the DCO's diode, for which the 1.71 V supply leaves only a few
hundred millivolts between them. The nbias diode must keep the ring's channel length, so its flicker can
only fall with more current in the nbias branch (about 0.6 mW for 3 dB).

## Attempts 8 to 10: a filtered gate and a current-fed ring

### Topology

Every mirror between the bias block and the ring multiplies a small current's noise up to the ring's, so
the devices that deliver the ring's current now take their gate through an RC low-pass, and the resistor's
own noise is filtered by the same RC. The fine DAC must then sit under the filtered gate, with its units
steered between the ring and a dummy, so that a code step reaches the ring at once.

The per-stage starve devices of attempt 0 would have needed a DAC on every stage's pull-up and pull-down
node, six arrays in all. One shared pull-up node and one shared pull-down node need only two, but the two
arrays must then match at every corner: by KCL the same current flows through both nodes, so the side with
more current leaves saturation and the frequency follows the smaller side. We feed the ring from one side
only. A single pfet current source, its units on the filtered gate `pgate`, feeds a shared rail `vring`,
and the three inverters sit between `vring` and vss with their pull-downs unstarved. A tap inverter from
vdd on each stage restores full swing. Only one line is filtered, one DAC is needed, and its units are
copies of the base source's unit, so the fine span (the DAC's share of the current) holds over corners.
A further gain is that every slow node reaches the ring through one fast node, `vring`, whose impulse
sensitivity the dco_noise bench measures with its kicks.

The rail settles where the ring's current draw equals the source's current, near 1.34 V at tt. The
frequency follows the current with a sensitivity near 0.75, against 0.24 for the lightly starved ring,
so the DAC needs only a quarter of the current for its span: 1,023 units against 4,000 in the base.

| Net | What it is |
|---|---|
| pbias | main diode, low impedance, set by the bias block's current |
| pgate | the filtered gate of the source units, the only slow node |
| vring | the ring's current-fed rail |
| dummy | where the DAC's units go when their bit is low |

### Devices

| Leaf | Device | Size | Purpose |
|---|---|---|---|
| dco_stage | M2 | pfet 136/0.3, nf 8, body on vring | pull-up from the rail |
| dco_stage | M3 | nfet 68/0.3, nf 8 | pull-down to vss |
| dco_stage | M4, M5 | pfet 2/0.15, nfet 1/0.15 | tap from vdd |
| dco_source | MB | pfet 0.42/2, m 4,000 | base current into vring |
| dco_source | MU0 to MU9 | pfet 0.42/2, m 1 to 512 | DAC units |
| dco_source | MS0 to MS9, MD0 to MD9 | pfet 0.42 to 32 um by 0.15 um | steering pairs to vring and dummy |
| dco_source | MIP, MIN | pfet 1/0.15, nfet 0.5/0.15 | code inverters |
| dco_source | MDP | pfet 40/0.5, nf 2, diode to vss | dummy load |
| dco_bias | M1, M2 | pfet 4/1, m 4 each | input diode and copy into nref |
| dco_bias | M3, M4 | nfet 4/1, m 1 and 2 | nref diode, 40 uA main sink |
| dco_bias | M14 | nfet 0.42/0.15, gate on vdd | under-the-sink twin of M11 |
| dco_bias | M5 | pfet 0.42/2, m 80 | main diode (pbias) |
| dco_bias | R1 | res_xhigh_po_0p35, L = 175 um | gate filter, 1.29 MOhm at tt |
| dco_bias | MC1 | pfet 20/5, m 48, to vdd | filter capacitor |
| dco_bias | M6, M7 | nfet 8/0.15 and 4/0.15 | R1's short and its charge compensation |
| dco_bias | D1 | p-well to deep n-well, 10 by 6 um | the isolated p-well of M6 and M7, tied to pbias |
| dco_bias | M8 | pfet 0.42/2, m 1,200 | replica diode, 15 times M5 |
| dco_bias | M9 | nfet 4/0.15 | joins the replica to pbias while `rep_on` is high |
| dco_bias | M10, M11 | nfet 4/1 m 30, nfet 0.42/0.15 m 15 | replica sink (gate `ngate`) and its always-on twin of M14 |
| dco_bias | M12, M13 | pfet 1/0.15, nfet 0.5/0.15 | filt_fast inverter |
| dco_bias | R2, MC2 | res_xhigh_po_0p35, L = 175 um, and nfet gate 10/10 | the one-shot's delay (`delay`) |
| dco_bias | M15 to M18 | pfet 2/0.15, nfet 0.5/0.15 | NOR of `filt_fastb` and `delay` |
| dco_bias | M19 to M22 | pfet 1 and 2/0.15, nfet 0.5 and 1/0.15 | two inverters into `rep_on` |
| dco_bias | M23 to M26, M29, M30 | pfet 1/0.15, nfet 0.5/0.15 | `rep_sink` and its complement |
| dco_bias | M27, M28 | nfet 1/0.15 and 0.5/0.15 | join M10's gate to nref, or ground it |

pgate carries about 60 pF (an AC check at the operating point at tt): the source units' gates and MC1.
With R1 the corner is near 2 kHz. While `filt_fast` is high, M6 shorts R1, and M8 with its 600 uA sink
joins pbias through M9, so pbias stays at the same density and voltage while pgate is slewed and settled.
M7, half of M6 and driven the other way, takes up M6's channel charge when `filt_fast` falls. M9 sits on
pbias's side, so only M6 and M7 touch pgate.

### What each attempt changed and measured

All figures are from schematics at tt, 27 C, band 24 (near 800 MHz), with ngspice transients outside the
benches in build/checks of the worktree (decks kick_*.sp, sc_*.sp, fall_*.sp and ramp_*.sp), unless a
bench is named.

| Attempt | What changed | What it measured |
|---|---|---|
| 8 | The topology above with source units at 0.42/1, MC1 at 24 x 20/5, M6 at 2 um and a pfet-over-nfet diode stack as the dummy | dco bench met at tt, ss and ff. A 16-code step (fine 504 to 520) moved pgate by -120 uV and left a tail of about a third of the step, decaying with the RC |
| 9 | The dummy at 1.77 V had put the units on it into triode, so a unit steered to the rail changed its gate charge. The dummy became a single diode near the rail's voltage, the units went to 0.42/2 (a lower gm/I, which takes the gate's frequency gain from about 8 GHz/V, estimated from the step runs, to the 4.2 GHz/V measured below), MC1 doubled and M6 doubled | tail after 20 ns (against a run held at the final code): +2.1% with an nfet diode 2.5/0.5, +1.7% with the longer units, then with a pfet diode 24/0.5 +0.8% at fine 480, +3.6% at 200 and -0.8% at 800, and with the pfet diode at 40/0.5 (kept) -0.4 to -0.6% at 504, +0.3 to +1.0% at 200 and -0.5 to -1.0% at 800 |
| 10 | pbias moved by 3.1 mV when `filt_fast` fell, because the replica's sink switch dropped more than M4's drain. M11 became 15 units of an always-on switch M14 under M4 | pbias in fast and slow mode agree within 1 uV at tt, ss and ff, at -40 and 125 C (operating points) |
| 11 | R1's short M6 from 4 to 8 um, and M7 with it, because pgate trailed pbias through the start step at ss | within 0.1% of the final frequency from 0.72 us at ss, 125 C and high R, against 0.91 us (below) |

A code step still reaches pgate in two ways, through the source units' drain capacitance. The rail rises
by about 0.9 mV for 16 codes and pulls pgate up through 5,000 units, and the dummy falls as its current
drops and pulls it down through the units left on it. The pfet diode's slope makes the two cancel near
mid-code, and the remaining error is set by how the dummy's slope follows the code.

### Phase noise

The dco_noise bench on commit b222146, at codes near 800 MHz (schematic, estimate):

| Corner | Codes | f | L(1 MHz) | Thermal, flicker | Flicker corner |
|---|---|---|---|---|---|
| tt, 27 C | band 24, fine 512 | 784.9 MHz | -108.9 dBc/Hz | -109.7, -116.7 | 362 kHz |
| ss, 125 C | band 24, fine 512 | 776.3 MHz | -109.3 dBc/Hz | -110.2, -116.3 | 290 kHz |
| ff, -40 C | band 26, fine 500 | 793.8 MHz | -107.9 dBc/Hz | -108.6, -116.2 | 416 kHz |

At tt the base source's own drain noise is the largest part (-111.1 dBc/Hz thermal), then the ring's
pull-downs and pull-ups (-120 to -119.6), while the bias block gives -124.0 and -126.1 and the DCO's bias
leaf -133.2 and -130.3. The bench holds `vring` and reads the filtered chain's noise where it enters the
rail through the source's gm. The model bench with these parts (commit 78cacc9) gives jitter_ps of
2.83, 3.01 and 2.82 ps at tt, ss and ff, of which the DCO gives 1.97, 1.88 and 2.24 ps.

The kit's xhigh poly resistor has a behavioural body, which is silent in `.noise`, so R1's own noise is
missing from the bench. By hand, 4kT/R1 into pgate's capacitance at 1 MHz gives the figures below, which
take the totals to about -108.6, -109.1 and -107.6 dBc/Hz.

The slow node was also checked on its own: `.noise` of v(pgate) at the operating point, times Kv from two
runs with plus and minus 1 nA into pgate (noise_pgate_*.sp and kv.py in build/checks, schematic, our own
estimate):

| Corner | Kv | R1, C at pgate | Bias block and bias leaf | R1 by hand | Filtered chain in all |
|---|---|---|---|---|---|
| tt, 27 C | -4.22 GHz/V | 1.29 MOhm, 59.9 pF (2.1 kHz) | -122.5 dBc/Hz | -120.9 dBc/Hz | -118.6 dBc/Hz |
| ss, 125 C | -2.86 GHz/V | 1.48 MOhm, 59.9 pF (1.8 kHz) | -127.6 dBc/Hz | -123.7 dBc/Hz | -122.2 dBc/Hz |
| ff, -40 C | -5.88 GHz/V | 1.10 MOhm, 60.3 pF (2.4 kHz) | -119.7 dBc/Hz | -118.5 dBc/Hz | -116.1 dBc/Hz |

At tt the first column is within 1.4 dB of the bench's sum of the same sources (-121.1 dBc/Hz). The
capacitance comes from an AC check at the operating point, where the ring stands still and the source
units are in triode, so it is a little high for a running ring.

### pgate by its frequency gain

The dco_noise bench now takes pgate as a slow node. It holds pgate in the kicks' `.noise`, steps it by
4 mV either way for its frequency gain, and runs `.noise` of the gain times v(pgate), with R1's body
noise added from R1's own resistance. Before the gate filter, with pbias and nbias as the slow nodes at
tt (band 21, fine 482, `--at kick_slow=1`), the kicks gave -78.66 dBc/Hz at 1 MHz from the two lines and
the frequency gain -77.82 dBc/Hz, 0.85 dB apart. On this DCO (schematic, estimate):

| Corner | Codes | f | L(1 MHz) | Through pgate | Flicker corner |
|---|---|---|---|---|---|
| tt, 27 C | band 24, fine 628 | 800.0 MHz | -108.4 dBc/Hz | -117.4 dBc/Hz | 146 kHz |
| ss, 125 C | band 25, fine 534 | 803.0 MHz | -109.0 dBc/Hz | -120.8 dBc/Hz | 82 kHz |
| ff, -40 C | band 26, fine 553 | 801.3 MHz | -107.3 dBc/Hz | -114.8 dBc/Hz | 190 kHz |

R1's body gives -119.7, -122.3 and -117.2 dBc/Hz of those (-120.9 by hand above at tt). At tt the
same codes read -108.7 dBc/Hz and a flicker corner of 318 kHz with pgate left free and read through the
rail.

### Start step and filt_fast

From a 100 ns supply ramp with `filt_fast` high (band 24, fine 512, ramp_*_g.sp on commit b222146), the
DCO is within 0.1% of its final frequency from 0.53 us at tt and from 0.72 us at ss, 125 C, 1.71 V and
high R (-0.12% at 0.7 us, -0.02% at 0.8 us). With R1's short at 4 um, as in commit 78cacc9, the same run
at ss reached 0.1% only at 0.91 us, because pgate trailed pbias by 0.25 mV at 0.9 us. Both runs follow
the bias block, which is still settling at 0.6 us at ss.

When `filt_fast` falls (fall_tt_f_g.sp against fall_tt_ctl_g.sp, which keeps it high, at tt), pgate moves
by about -2 uV, 8 kHz or a sixteenth of a fine code, and pbias in slow mode settles within 1 uV of its
fast-mode value (operating points at tt, ss and ff, at -40 and 125 C). pbias jumps by about 40 mV for 20
ns as the replica lets go, which reaches pgate only through R1. Random mismatch was not simulated. By
hand, M4 against M10 (8 um2 of gate) gives about 2% of current, or about 2 mV at pbias, which the filter
carries to pgate over about 100 us: tens of fine codes, which the loop tracks but which exceeds one code.

### Fine step

A 16-code step through the testbench's 1 kOhm with a 50 ps edge, against runs held at each code from
their operating points (sc_*.sp, stepcheck.py), leaves these tails, as a share of the step, averaged over
20 ns windows from 20 to 120 ns after the step:

| Corner | Band | fine 504 to 520 | fine 200 to 216 | fine 800 to 816 |
|---|---|---|---|---|
| tt, 27 C | 24 | -0.05 to -0.61% (2.11 MHz) | +0.30 to +0.98% (2.15 MHz) | -0.49 to -0.95% (2.04 MHz) |
| ss, 125 C, 1.71 V | 25 | -0.21 to -0.57% (1.92 MHz) | +0.92 to +1.09% (2.00 MHz) | -0.84 to -1.39% (1.82 MHz) |
| ff, -40 C, 1.89 V | 26 | -0.75 to +0.50% (2.30 MHz) | -0.06 to +0.50% (2.31 MHz) | -0.35 to -1.11% (2.22 MHz) |

These runs were made on commit 78cacc9, whose source and DAC are those of commit b222146.

### Fine DAC carry under mismatch

Three samples of the kit's mismatch (seeds 1 to 3, tt, band 24, carry_*.sp and carry.py in build/checks)
give these steps at fine 510 to 513, where one code is 127 to 148 kHz:

| Sample | 510 to 511 | 511 to 512 | 512 to 513 |
|---|---|---|---|
| 1 | 127.5 kHz | 19.8 kHz | 128.6 kHz |
| 2 | 141.2 kHz | 91.8 kHz | 148.1 kHz |
| 3 | 127.2 kHz | 303.5 kHz | 124.8 kHz |

The carry stays monotonic in all three, with a DNL from -0.85 to +1.37 codes, which fits the 512 units of
bit 9 against the 511 of bits 0 to 8 at about 0.2% of current each. Three samples say little about the
tail, and this is not a bench.

## Attempts 12 to 14: the filter switch, the replica and the DAC's carries

### Attempt 12: R1's short in its own p-well

With `filt_fast` low, the n+ diffusions of M6 and M7 sit on pgate at 0.6 to 0.85 V above the grounded
p-well. At 125 C they leak about 0.2 nA through R1, which leaves pgate 0.20 to 0.27 mV below pbias and
the DCO 5 to 6 codes faster than with `filt_fast` high. The dco_step bench read a static difference of
-5.72 codes at ss (schematic, signoff sim of dco_step at ss on commit 3719f38).

A pfet short would leak the other way from its n-well at vdd, and with pgate at 0.6 V at ss its gate
drive from 0 V is only about a threshold. M6 and M7 therefore stay nfets, but now sit in their own
p-well over deep n-well, and the p-well is tied to pbias. The junctions on pgate then have no voltage
across them, and the p-well's own leakage into the deep n-well (D1, at vdd) goes into pbias, which the
40 uA diode holds in both modes. With the body on its source, M6 also loses its body effect and is
stronger at the same 8 um.

Operating points of the DCO with its bias block (band 24, fine 512, schematic, ngspice decks outside the
benches in build/checks of the worktree) give pgate minus pbias with `filt_fast` low:

| Corner | p-well at vss | p-well at pbias |
|---|---|---|
| ss, 1.71 V, 125 C | -265 uV | +0.03 uV |
| tt, 1.8 V, 27 C | -2.4 uV | +0.01 uV |
| tt, 1.8 V, 125 C | -231 uV | +0.02 uV |
| ff, 1.89 V, 125 C | -197 uV | +0.01 uV |

The dco_step bench (signoff sim of dco_step, schematic) then reads:

| Corner | fall_step_codes | filt_static_codes | filt_fall_codes |
|---|---|---|---|
| tt | 0.23 | 0.33 | 0.33 |
| ss | 0.68 | 0.79 | 0.79 |
| ff | 0.40 | 0.09 | 0.40 |

The static figure no longer follows the operating points, whose gate difference is now below 1 uV. It
comes from the transient runs, in the first window after the ring starts, while the replica still drove
pbias in the run with `filt_fast` high. With the replica off in that run (attempt 13), it fell to 0.21
codes at ss.

### Attempt 13: the replica for the slew only

The replica diode M8 is 15 times M5 and its sink M10 15 times M4, but the two pairs match only to a few
percent under mismatch. While the replica drives pbias, pgate settles to the replica's voltage rather
than M5's, and when `filt_fast` falls R1 carries the difference to pgate over about 80 us. The replica is
now used only for the slew. A one-shot inside the bias leaf turns it off while R1 is still shorted, so
that M5 alone sets pbias and pgate, with a time constant of about 0.22 us at ss, before the sequencer
lowers `filt_fast`.

`filt_fast` charges MC2 (nfet gate, 10 by 10 um) through R2 (xhigh poly, 0.35 by 175 um) into `delay`.
A NOR of `filt_fastb` and `delay` is high from the rise of `filt_fast` until `delay` crosses its
threshold, and two inverters sharpen it into `rep_on`, which drives M9. With `filt_fast` high at an
operating point the one-shot has already fired, so the replica is off. Two details of the turn-off
mattered more than the delay:

- M11 drops about 1 V at its 600 uA, so on the same gate as M9 it starves the sink while M9 still joins
  the replica to pbias. A slow edge left M8's current in pbias and pgate 150 codes high, a sharp edge 40.
- Cutting the sink at its drain takes M10 into triode, and its channel charge pulls nref and M4's current
  down for tens of nanoseconds. The sink is now turned off at its gate: M27 joins M10's gate (`ngate`) to
  nref and opens after M9 (on `rep_sink`, `rep_on` buffered), and M28 grounds `ngate` after M27 has
  opened. M11 stays on, as the twin of M14.

The one-shot fires (`rep_on` through half the supply) at these times after `filt_fast` rises with the
supply ramp, and pgate then reads, against its operating point with `filt_fast` low (schematic, st_*.sp in
build/checks of the worktree: band 0, fine 0, the ring's rail held at 1.3 V, a 100 ns ramp, current in
fine codes):

| Corner | One-shot | 0.8 us | 1.0 us | 1.28 us | 2.0 us |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.53 us | 0.18 | 0.06 | 0.01 | 0.00 |
| ss, 1.71 V, 125 C | 0.71 us | 0.74 | 0.30 | 0.09 | 0.00 |
| ss, 1.71 V, -40 C | 0.50 us | 3.26 | 1.12 | 0.25 | 0.01 |
| ff, 1.89 V, 125 C | 0.54 us | 1.60 | 0.55 | 0.12 | 0.00 |
| ff, 1.89 V, -40 C | 0.42 us | -0.01 | 0.00 | 0.00 | 0.00 |

With the replica always on, the same run at ss reads 63 codes at 0.5 us and 1.0 at 0.8 us, so the
replica's slew is over before the latest one-shot. Under mismatch (seeds 1 to 8 of the kit's mismatch at
ss, 1.71 V, 125 C, the same decks) pgate reads -55 to +53 codes at 0.8 us, -23 to +22 at 1.0 us, -6.5 to
+6.4 at 1.28 us and -0.27 to +0.27 at 2.0 us, so the start step, which ends when two 32-cycle counts
(0.64 us each) agree within one count (about 0.2% of f, 13 codes), ends with the gate on M5's own
voltage within a few codes.

The paragraph on the fall of `filt_fast` under "Start step and filt_fast" describes the replica before
this attempt. The replica now lets go about 0.5 us after `filt_fast` rises, with R1 shorted, and the fall
of `filt_fast` only opens M6.

The benches (signoff sim, schematic) read:

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| dco_step, commit 8f66e9c | filt_fall_codes (fall step, static) | 0.27 (0.27, 0.09) | 0.39 (0.39, 0.21) | 0.45 (0.45, 0.02) |
| dco_start, commit c8e940a | start_error_pct (gate error at 1 us) | 0.051% (0.11 mV) | 0.095% (0.28 mV) | not run |
| dco_dac, commit c8e940a, 10 samples | filt_mismatch_codes | at most 4e-5 | not run | not run |

dco_start now includes the band bank's held plates from main. Its gate error at ss is much larger than
the decks above give for the ring held still (13 uV at 1.0 us), and the same run from the operating point
still creeps by 0.37% between 0.6 and 1 us, so the ring's start and the bank's plates likely set most of
it. The dco_dac row takes the operating points only, where the one-shot has fired. It therefore catches
a replica left on or a switch that leaks, not the transient above.

The dco bench's rows hold at tt, ss and ff, at -40 and 125 C, on this leaf (signoff sim on commit
574c4d8, schematic): fine span 15.2 to 18.0%, low end 325 to 552 MHz, high end 924 to 1228 MHz.

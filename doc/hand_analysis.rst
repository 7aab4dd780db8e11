..  ---------------------------------------------------------------------------
..  hand_analysis.rst    hand analysis, sizing and the resized transconductor
..  ---------------------------------------------------------------------------

Transconductor hand analysis and sizing
=======================================

1. Flow
-------

The sizes and bias of the transconductor are computed, not chosen by hand.
Four scripts in cells/transconductor/ do it, each with a make target.

.. list-table::
   :header-rows: 1

   * - Target
     - Script
     - Output
   * - ``make fit``
     - fit.py
     - beta_vt.toml (committed), the fitted laws of the hv units
   * - ``make sizing``
     - sizing.py, with hand.py
     - sizes.spice (committed) and the budget table on the console
   * - ``make compare``
     - compare.py
     - the hand values against the op and dc benches on the schematic netlist
   * - ``make offset``
     - offset_check.py
     - per-unit offset sensitivities on the schematic netlist at tt 27 °C

sizes.spice is the only place where I_B, the bench common modes and the
width, length, series and parallel counts of every device are given. The
schematic generator, every bench (through ``.include``) and the layout
script read it. tests/test_sizing.py requires the committed file to equal a
fresh output of the sizing script, and tests/test_fit.py the same of the
fitted table.

The unit of each fitted role (width, length and series count) is given once,
in the role list of fit.py. The sizing script reads it from beta_vt.toml and
stops when a role is missing there or its rows disagree on the unit.

2. Fitted laws
--------------

fit.py sweeps diode-connected kit units at tt, ss, ff, sf and fs and at
−40, 27 and 85 °C, one ngspice process per condition. The quad is swept as
the stack of five 4/10 units that the block draws, at source-bulk voltages
of 0.6, 1.0 and 1.4 V, because the stack carries about 3% more Gm at ff
−40 °C than one unit at five times its density. Each sweep gives two fits
over the density range of its role. The square law is the straight line of
sqrt(I·L/W) against Vgs, which gives β per square and VT. The refined law is
a polynomial of degree four in the same coordinates. The table below gives
the fits at three of the fifteen conditions (β in µA/V², VT in V, rms error
of the current in %), as ``make fit`` wrote them to beta_vt.toml on the
sources of commit 4030a57.

.. list-table::
   :header-rows: 1

   * - Role (unit, Vsb)
     - tt 27 °C β / VT / square / refined
     - ss 85 °C
     - ff −40 °C
   * - quad (5 × 4/10, 1.0 V)
     - 103.4 / 0.863 / 7.0 / 0.15
     - 73.7 / 0.852 / 4.5 / 0.20
     - 150.0 / 0.871 / 10.3 / 0.08
   * - nmos_mirror (8/10, 0 V)
     - 90.0 / 0.565 / 9.3 / 0.08
     - 67.6 / 0.544 / 8.2 / 0.10
     - 121.2 / 0.582 / 10.4 / 0.06
   * - pmos_mirror (10/10, 0 V)
     - 23.9 / 0.624 / 12.8 / 0.72
     - 18.1 / 0.590 / 13.5 / 0.69
     - 33.5 / 0.656 / 11.0 / 0.71
   * - pmos_cascode (10/1, 0.33 V)
     - 24.0 / 0.740 / 20.5 / 0.61
     - 18.3 / 0.719 / 22.2 / 0.54
     - 33.0 / 0.758 / 18.6 / 0.72
   * - nmos_cascode (10/4, 0.85 V)
     - 73.4 / 0.768 / 14.8 / 0.20
     - 56.6 / 0.763 / 15.8 / 0.23
     - 95.3 / 0.768 / 14.9 / 0.21

The local β of the quad, gm²/(2·I) per square, rises with density over the
whole range that the block uses. fit.py's sweep deck was run once outside
the make targets at ff −40 °C on the sources of commit ba38eec, with one
4/10 unit beside the stack of five, both at a source-bulk voltage of 1.0 V.
The table below gives the local β it found (µA/V²).

.. list-table::
   :header-rows: 1

   * - Density (µA per square)
     - One 4/10 unit
     - Stack of five
     - Gm of the stack over one unit
   * - 3
     - 97.8
     - 102.6
     - 1.025
   * - 10
     - 124.7
     - 132.0
     - 1.029
   * - 23
     - 144.7
     - 152.9
     - 1.028

The square law therefore cannot give the window, and Gm rises with \|V\| in
the cold instead of staying flat. The refined law follows this to within
0.2%. The PMOS and the cascodes run in moderate inversion, where the square
law is 11 to 22% off, so every saturation voltage of the hand analysis is
taken as 2·I/gm from the refined law.

3. Hand analysis
----------------

hand.py evaluates, per condition, the quad with ideal mirrors. Vx and Gm
follow the paper's equations 3 and 2 ("New CMOS OTA for fully integrated
continuous-time circuit applications", equations 2 and 3) with the fitted β
and VT, and again with the refined law, where Gm is twice the gm of one
input device at I_B and the law is taken at the source-bulk voltage
S1 = Vcm − Vgs3. The input window is the span of V over which Gm stays
within 5% of its value at V = 0, as the dc bench measures it. The
common-mode window is the paper's equations 4 and 5 for these mirrors. Its
lower bound keeps M15 and M11 (at S1) and M16 and M14 (at S2) saturated, its
upper bound keeps M1 and M2 saturated against D1 = VDD − Vsg5, and the
inputs are never driven above VDD. THD is the distortion of I1 − I2 for a
0.3 V peak sine, harmonics 2 to 9.

The offset sigma sums, over devices, the square of each threshold error
times its multiplier (design review finding R7). Each input device enters
at one half. Each mirror device enters at (gm/I)·Vx/4 per path, and M5, M6,
M8 and M13 scale both the source-node copy and the output copy of their
current, so they count twice in amplitude. M17 cancels. The threshold sigma
of a device of independent units is A_VT/sqrt(W·L) times a stack factor,
because along a saturated channel a local threshold error weighs as
1/sqrt(1 − x/L) and the stage next to the drain carries the largest share.
The sensitivity run of section 6 gave 0.12, 0.13, 0.16, 0.20 and 0.40 of
M1's sensitivity for the quad's five stages, from source to drain, against
0.11, 0.12, 0.14, 0.19 and 0.45 from that weighting.

4. Hand against simulation
--------------------------

``make compare`` ran the op bench and the dc bench on the schematic netlist
at the nine conditions on the sources of commit ba38eec, with the final
sizes (I_B 1.445 µA). Every printed digit equals the table first written
here, before the later changes to hand.py and compare.py. The sim Vx is
Vgs3 from the operating point less the fitted VT. Vgs4 agreed with its hand
value as closely as Vgs3, within 0.6 mV at every condition. The table below
gives the figures (V and µA/V).

.. list-table::
   :header-rows: 1

   * - Condition
     - Vgs3 hand / sim
     - Vx eq. 3 / sim
     - Gm I_B/4 hand / sim
     - Gm I_B/2 hand / sim
     - Gm I_B hand / sim / eq. 2
     - Window hand / sim / 2·Vx
   * - tt −40 °C
     - 1.493 / 1.493
     - 0.513 / 0.526
     - 4.94 / 4.94
     - 7.47 / 7.46
     - 11.21 / 11.17 / 11.26
     - 0.663 / 0.619 / 1.026
   * - tt 27 °C
     - 1.509 / 1.508
     - 0.593 / 0.602
     - 4.43 / 4.43
     - 6.62 / 6.62
     - 9.80 / 9.76 / 9.75
     - 1.075 / 0.980 / 1.186
   * - tt 85 °C
     - 1.527 / 1.527
     - 0.675 / 0.682
     - 3.98 / 3.99
     - 5.91 / 5.92
     - 8.67 / 8.63 / 8.57
     - 1.465 / 1.425 / 1.349
   * - ss −40 °C
     - 1.551 / 1.551
     - 0.532 / 0.544
     - 4.80 / 4.80
     - 7.24 / 7.22
     - 10.84 / 10.79 / 10.86
     - 0.748 / 0.682 / 1.064
   * - ss 27 °C
     - 1.567 / 1.567
     - 0.616 / 0.625
     - 4.30 / 4.30
     - 6.41 / 6.41
     - 9.46 / 9.42 / 9.38
     - 1.235 / 1.120 / 1.232
   * - ss 85 °C
     - 1.587 / 1.587
     - 0.701 / 0.707
     - 3.87 / 3.87
     - 5.72 / 5.73
     - 8.36 / 8.33 / 8.24
     - 1.617 / 1.898 / 1.403
   * - ff −40 °C
     - 1.432 / 1.432
     - 0.493 / 0.506
     - 5.09 / 5.09
     - 7.71 / 7.71
     - 11.62 / 11.59 / 11.72
     - 0.585 / 0.558 / 0.986
   * - ff 27 °C
     - 1.446 / 1.446
     - 0.569 / 0.580
     - 4.56 / 4.58
     - 6.84 / 6.85
     - 10.17 / 10.14 / 10.16
     - 0.918 / 0.856 / 1.138
   * - ff 85 °C
     - 1.464 / 1.464
     - 0.647 / 0.655
     - 4.10 / 4.12
     - 6.12 / 6.13
     - 9.01 / 8.98 / 8.94
     - 1.274 / 1.216 / 1.293

tests/test_hand.py runs the same comparison and holds each hand value within
the tolerances of the table below. Each is inside a factor of sqrt(2), which
a wrong Vx or a wrong β would give, and a test feeds the comparison such
errors and requires each to be caught. ``make compare`` prints only part of
each row, so the worst cases were read from the rows that compare.py
returned in a second run on the same commit.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Tolerance
     - Worst in the run above
   * - Vgs3 and Vgs4, refined law
     - 30 mV
     - 0.6 mV
   * - Vx, equation 3
     - 10%
     - 2.6% (ff −40 °C)
   * - Gm, refined law, three currents
     - 3%
     - 0.4% (ff 85 °C, I_B/4)
   * - Gm, equation 2, three currents
     - 20%
     - 15% (ff −40 °C, I_B/4)
   * - Window, refined law
     - 20%
     - 15% (ss 85 °C)

The paper's equation 2 takes one square-law β over a range of density of
100:1, so it reads 13 to 15% high at I_B/4 at −40 °C. The hand window
leaves out the mirror chains, whose gain near the end of the window widens
it at ss 85 °C, where Gm leaves the band at −0.94 V and +0.96 V against
±0.81 V in the hand analysis. The paper's own window, \|V\| ≤ Vx, is
printed as 2·Vx for comparison only, and it is up to 1.8 times the simulated
5% window in the cold (ff −40 °C).

5. Sizes
--------

The sizing script keeps the fitted units and searches the series and
parallel counts of the NMOS mirrors and sinks and of the PMOS mirrors. The
input quad keeps its fitted stack. For each candidate it sets I_B for equal
Gm margins to 8 and 12 µA/V (with the block at 0.993 of the hand Gm, the
ratio that an RC-extracted run of these sizes at I_B 1.427 µA gave before
they were committed, and which section 7 checks), chooses the widest MB2
and MB4 that keep M5 to M9 saturated at 2.5·Ia with 30 mV to spare, and
checks every target. Of the
candidates that meet all targets it takes the one with the least offset
estimate, because offset has the least room and area the most. The targets
are in the table below.

.. list-table::
   :header-rows: 1

   * - Target (hand, every condition)
     - Value
   * - offset sigma
     - at most 1.5 mV
   * - Gm margin to 8 and to 12 µA/V
     - at least 3.5%
   * - small-signal common-mode span
     - at least 1.2 V
   * - THD at 0.3 V peak, ideal mirrors
     - at most −43 dB
   * - supply current
     - at most 25 µA
   * - expected block area, 1.8 times the unit footprint
     - at most 36,000 µm²
   * - OUT edges, N12 + Vdsat(MC12) and P9 − Vdsat(MC9)
     - at most 1.2 V and at least 2.7 V

The chosen sizes are in the table below, as units of W/L in µm, series
stages times parallel units. I_B is 1.445 µA.

.. list-table::
   :header-rows: 1

   * - Devices
     - First build
     - Resized
   * - M1 to M4
     - 5 × 1 of 4/10
     - 5 × 1 of 4/10
   * - M10 to M17, MB1, MB7
     - 2 × 1 of 8/10
     - 4 × 1 of 8/10
   * - M5 to M9
     - 1 × 4 of 10/10
     - 2 × 6 of 10/10
   * - MB2, MB4
     - 4/10
     - 4.1/10
   * - MC5 to MC9, MB3, MB5
     - 10/1
     - 10/1
   * - MC12, MB6
     - 10/4
     - 10/4
   * - I_B
     - 1.42 µA
     - 1.445 µA
   * - nominal and dc common modes
     - 2.4 V; 2.33, 2.41, 2.53 V
     - 2.70 V; 2.50, 2.60, 2.71 V

``make sizing`` printed the budget table below on the sources of commit
ba38eec, and the sizes.spice it wrote was unchanged.

.. code-block:: text

   I_B = 1.445 uA   Gm margins +3.8% to 8 uA/V, +3.8% to 12 uA/V, with the block at 0.993 of the hand Gm

   condition       Vx     Gm  window  cm low cm high  span    THD  offset   Idd OUT lo OUT hi Gm M3x2 THD M3x2
                    V   uA/V       V       V       V     V     dB      mV    uA      V      V    uA/V       dB
   tt  -40 C    0.515  11.21   0.663    1.65    3.30  1.65  -49.7    1.41  14.5   1.13   2.88    9.31    -39.6
   tt   27 C    0.590   9.80   1.075    1.71    3.30  1.59  -62.8    1.42  14.4   1.12   2.80    8.19    -46.1
   tt   85 C    0.667   8.67   1.465    1.79    3.30  1.51  -71.8    1.43  14.4   1.12   2.73    7.27    -53.1
   ss  -40 C    0.533  10.84   0.748    1.72    3.30  1.58  -52.0    1.42  14.5   1.19   2.87    9.02    -41.0
   ss   27 C    0.611   9.46   1.235    1.79    3.30  1.51  -72.0    1.43  14.4   1.18   2.79    7.92    -48.4
   ss   85 C    0.691   8.36   1.617    1.88    3.30  1.42  -65.1    1.44  14.4   1.18   2.72    7.03    -57.7
   ff  -40 C    0.497  11.62   0.585    1.57    3.30  1.73  -47.4    1.40  14.4   1.07   2.88    9.64    -38.1
   ff   27 C    0.568  10.17   0.918    1.63    3.30  1.67  -57.3    1.41  14.5   1.06   2.81    8.49    -43.8
   ff   85 C    0.642   9.01   1.274    1.71    3.30  1.59  -75.3    1.41  14.4   1.06   2.74    7.55    -49.4

   Vx least 0.497 V at ff -40 C, against the 0.3 V peak of the thd row
   M3 width doubled: best gm catch at 85 C +0.97 uA/V below 8 uA/V; best THD catch at -40 C +1.9 dB above -40 dB (positive is caught)
   Offset sigma at ss 85 C: 1.44 mV; share of the variance:
     M13    23.1%   0.69 mV  4 x 1 of 8/10
     M5      7.1%   0.38 mV  2 x 6 of 10/10
     M6      7.1%   0.38 mV  2 x 6 of 10/10
     M8      7.1%   0.38 mV  2 x 6 of 10/10
     M10     5.8%   0.35 mV  4 x 1 of 8/10
     M11     5.8%   0.35 mV  4 x 1 of 8/10
     M12     5.8%   0.35 mV  4 x 1 of 8/10
     M14     5.8%   0.35 mV  4 x 1 of 8/10
     M15     5.8%   0.35 mV  4 x 1 of 8/10
     M16     5.8%   0.35 mV  4 x 1 of 8/10
     M1      4.4%   0.30 mV  5 x 1 of 4/10
     M2      4.4%   0.30 mV  5 x 1 of 4/10
     M3      4.4%   0.30 mV  5 x 1 of 4/10
     M4      4.4%   0.30 mV  5 x 1 of 4/10
     M7      1.8%   0.19 mV  2 x 6 of 10/10
     M9      1.8%   0.19 mV  2 x 6 of 10/10

   Common mode: nominal 2.70 V (window 2.25 to 3.15 V at 0.3 V peak); dc bench 2.50, 2.60, 2.71 V at I_B/4, I_B/2, I_B
   Gate area 10232 um2, unit footprint 18411 um2, expected block 33139 um2 against 40000 um2, 131 units

At nominal I_B the hand analysis finds no common mode that keeps every
device saturated for \|V\| up to Vx at all nine conditions. In the same run
the shared window was 37 mV short (a lower bound of 2.732 V against an upper
bound of 2.695 V), so the dc bench runs at the middle of the two bounds.
At the 0.3 V peak of the thd row every condition shares the window from
2.25 V to 3.15 V.

6. Offset
---------

The hand estimate is checked against two runs at tt 27 °C on the sources
of commit ba38eec. ``make offset`` shifts the gate of each unit of the
schematic netlist by 1 mV in turn and takes the root sum of squares, over
units, of each sensitivity times the kit's threshold sigma of the unit.
``make mc TEMP=27`` runs the offset bench on the extracted netlist with
200 mismatch samples through ``signoff``. The table below gives the sigma
of the input offset.

.. list-table::
   :header-rows: 1

   * - Sizes
     - Hand estimate
     - Sensitivity run
     - Mismatch samples
   * - first build, I_B 1.42 µA
     - 2.32 mV (2.19 mV without the stack factor)
     - 2.27 mV
     - 2.24 mV (40, schematic)
   * - resized, I_B 1.445 µA
     - 1.42 mV (1.24 mV without the stack factor)
     - 1.35 mV
     - 1.405 mV (200, extracted)

The first build has no sizes file in the tree, so its row was run outside
the make targets, on the schematic of commit ad5b9a4 at I_B 1.42 µA and a
common mode of 2.4 V. Its sensitivity run and its 40 samples (seeds 1 to
40) used offset_check.py of commit b644cab, the last with its own Monte
Carlo mode. Both hand estimates come from hand.py of commit ba38eec, the
first build's on a sizes file written from the first-build column of
section 5, and the figures without the stack factor with that factor set
to 1.

The 200-sample sigma at the new sizes is 1.1% below the hand estimate.
Without the stack factor the hand estimate at the new sizes is 12% below
the samples, which is how the factor was found. The hand estimate is 1.40
to 1.44 mV over the nine conditions (budget table of section 5). The
largest shares of the sensitivity run are M13 (23%) and M5, M6 and M8
(7.5% each).

7. Sign-off after extraction
----------------------------

``signoff run signoff/transconductor.toml`` ran on the sources of commit
4030a57 with RC extraction (1,088 resistors and 3,106 fF of wiring, 131
devices). DRC, LVS, extraction and the lock passed, and it ended in SIGNOFF
OPEN, because the thd, cm_span and offset rows still have no bench. Every
measured row was met at the nine conditions, with the figures in the table
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
   * - idd
     - at most 25 µA
     - 14.47 µA (ff 27 °C)
   * - gm
     - 8 to 12 µA/V
     - 8.307 µA/V (ss 85 °C) and 11.547 µA/V (ff −40 °C), 3.8% to spare on each side
   * - rout
     - at least 500 MΩ
     - 2,628 MΩ (ff −40 °C)
   * - out_low
     - at most 1.2 V
     - 1.101 V (ss −40 °C)
   * - out_high
     - at least 2.7 V
     - 2.808 V (ff 85 °C)
   * - area
     - at most 40,000 µm²
     - 30,725 µm² (119.9 µm by 256.2 µm)

The dc bench's window ran from 0.568 V (ff −40 °C) to 1.901 V (ss 85 °C),
and its Vx = 4·I_B/Gm from 0.501 V to 0.696 V. The first build's figures are
in "Transconductor first build figures". The thd, cm_span and offset rows
were measured later on the same sizes. Their figures, set beside the hand
values, are in "Transconductor benches and sign-off figures".

The same command ran again on the sources of commit ba38eec, after the post
scripts had been refactored, on one core in 15 min 51 s. It ended in
SIGNOFF PASS, with every row of the specification met at the nine
conditions and both fault entries caught. The lock check was not
applicable, because that working copy had no shared lock beside it. The
worst figures of the table above, the dc window and Vx came out the same to
every printed digit. The extracted Gm was 0.9924 to 0.9940 of the hand Gm
at the dc bench's common mode, against the 0.993 that the sizing script
assumes.

8. Findings
-----------

- The quad's β rises with density, so Gm rises with \|V\| and the 5%
  window is set by that rise in the cold, not by equation 2.
- A saturated stack of units weighs its threshold errors toward the drain,
  which raises the offset of stacked devices by 8 to 18% over the same gate
  area in one channel (hand.py's stack factor, 1.08 for two stages to 1.18
  for five).
- The extracted block carries 0.992 to 0.994 of the hand Gm at every
  condition (section 7), so the sizing script centres on 0.993.
- At ss 85 °C the window closes only near ±0.95 V, about 1.35·Vx
  (section 4), so the dc bench finds its own Vx first and sweeps to
  1.7·Vx. A sweep that started at −1.05 V at tt −40 °C on the schematic
  netlist failed gmin and source stepping at its first point, in a run
  outside the tests on the sources of commit ba38eec.
- In the sign-off run of commit ba38eec the hand low edge of OUT lay 0.07
  to 0.11 V above the extracted one, and the hand high edge from 0.09 V
  below to 0.01 V above it. With M12 four units long, M12 alone holds
  500 MΩ with MC12 in triode, so on the schematic at tt 27 °C the low edge
  lies 0.104 V below V(N12) + Vdsat(MC12). This is a listed miss in
  tests/test_out_post.py.
- The hand analysis, with ideal mirrors, puts the doubled-M3-width fault
  0.97 µA/V past the gm row at 85 °C and 1.9 dB past the thd row at −40 °C
  (ff). The fault entries of the sign-off run of commit ba38eec caught it
  after extraction by 1.02 µA/V (ss 85 °C) and 2.56 dB (ff −40 °C).
- In the same run the hand THD followed the bench within 0.7 to 3.3 dB
  wherever the third harmonic set it, except at ss 27 °C, where the hand
  value dips 8.7 dB below the bench's. At tt and ff 85 °C a second harmonic
  of −70.6 and −70.2 dB sets it after extraction, which the symmetric hand
  model cannot give. On the schematic that harmonic was −72 to −75 dB, in
  the run named in "Transconductor benches and sign-off figures",
  section 3.

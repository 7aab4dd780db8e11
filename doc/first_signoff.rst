..  ---------------------------------------------------------------------------
..  first_signoff.rst    measured figures of the first transconductor build
..  ---------------------------------------------------------------------------

Transconductor first build figures
==================================

1. Run
------

The figures below come from one run of ``bash .ci/run`` with an empty HOME on
two cores, on a fresh clone of commit 14ae90c, made on 2026-12-25. It took
10 min 51 s and ran ``signoff run`` on signoff/primitives.toml and on
signoff/transconductor.toml. The commits after 14ae90c change only tests and
documentation, not the schematic, layout, benches or configurations.

Each bench ran on the netlist that ``signoff`` extracted from
build/gds/transconductor.gds with wire resistance and capacitance
(parasitics = "rc", 1,558 fF and 455 resistors of wiring), at 3.3 V and an
I_B of 1.42 µA. The bench conditions are given in the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Input common mode
     - OUT
   * - op
     - 2.4 V
     - held at 1.65 V
   * - dc
     - 2.53 V at I_B, 2.41 V at I_B/2, 2.33 V at I_B/4
     - held at 1.65 V
   * - out
     - 2.4 V
     - swept from 0.2 V to 3.3 V

The run ended in SIGNOFF OPEN for both configurations. For the block, DRC,
LVS (71 devices and 6 ports), extraction and the lock passed. The thd,
cm_span and offset rows were not measured, because their benches are not
built, so no mismatch was simulated. The stretch rows cmrr, noise and tuning
were not measured either. For the primitive test layouts, DRC, LVS and
extraction passed on both rows, and the spec check stands open as the
'tool:' row of signoff/pending.

2. Figures
----------

The table gives the measured figures at each condition. The limits are idd
at most 25 µA, gm 8 to 12 µA/V, rout at least 500 MΩ, out_low at most 1.2 V
and out_high at least 2.7 V. The last three are the project's own rows.

.. code-block:: text

   corner temp   idd/uA   gm/uA/V  rout/MOhm out_low/V out_high/V
   tt      -40    14.22    11.08     1861    0.97    2.90
   tt       27    14.23     9.68     1769    0.94    2.86
   tt       85    14.23     8.56     1629    0.92    2.82
   ss      -40    14.21    10.70     2805    1.02    2.90
   ss       27    14.21     9.34     2640    0.99    2.86
   ss       85    14.21     8.26     2421    0.97    2.82
   ff      -40    14.24    11.49     1229    0.92    2.85
   ff       27    14.24    10.05     1181    0.89    2.84
   ff       85    14.24     8.90     1103    0.87    2.81

The block area is 15,586 µm² against the limit of 40,000 µm². The gm row has
its least margin at ss 85 °C (8.26 µA/V, 3.2% above 8) and at ff −40 °C
(11.49 µA/V, 4.2% below 12).

The dc bench also prints the linear window, the span of V over which the
incremental Gm stays within 5% of its value at V = 0, and vx_v = 4·I_B/Gm.
They are given in the table below. Every window closed inside its sweep.

.. code-block:: text

   corner temp   window/V  vx/V
   tt      -40    0.627   0.513
   tt       27    1.026   0.587
   tt       85    1.412   0.664
   ss      -40    0.693   0.531
   ss       27    1.151   0.608
   ss       85    1.598   0.688
   ff      -40    0.566   0.494
   ff       27    0.900   0.565
   ff       85    1.250   0.638

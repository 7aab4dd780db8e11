..  ---------------------------------------------------------------------------
..  first_signoff.rst    measured figures of the first transconductor build
..  ---------------------------------------------------------------------------

Transconductor first build figures
==================================

1. Run
------

The figures below come from one run of
``signoff run signoff/transconductor.toml`` on the tree of commit c4c973b,
made on 2026-12-25. Each bench ran on the netlist that `signoff` extracted
from build/gds/transconductor.gds (capacitance only, parasitics = "c"), at
3.3 V, with I_B of 1.42 µA, an input common mode of 2.4 V and OUT at 1.65 V
where it is held. The run ended in SIGNOFF OPEN, with DRC, LVS (71 devices
and 6 ports), extraction and the lock passing. The thd, cm_span and offset
rows were not measured, because their benches are not built, and the stretch
rows cmrr, noise and tuning were not measured either.

2. Figures
----------

The table gives the measured figures at each condition. The limits are
idd at most 25 µA, gm 8 to 12 µA/V, rout at least 500 MΩ, out_low at most
1.2 V and out_high at least 2.7 V. The last three are the project's own rows.

.. code-block:: text

   corner temp   idd/uA   gm/uA/V  rout/MOhm out_low/V out_high/V
   tt      -40    14.22    11.09     1853    0.97    2.90
   tt       27    14.22     9.69     1763    0.94    2.86
   tt       85    14.22     8.57     1623    0.92    2.82
   ss      -40    14.20    10.72     2793    1.02    2.90
   ss       27    14.21     9.35     2629    0.99    2.86
   ss       85    14.21     8.26     2414    0.97    2.82
   ff      -40    14.24    11.51     1224    0.91    2.85
   ff       27    14.24    10.06     1176    0.89    2.84
   ff       85    14.24     8.91     1099    0.87    2.81

The block area is 15,586 µm² (92.87 µm by 167.83 µm) against the limit of
40,000 µm². The gm row has its least margin at ss 85 °C (8.26 µA/V, 3.3%
above 8) and at ff −40 °C (11.51 µA/V, 4.1% below 12).

Crossings
=========

CI judges the reference at three corners (tt, slow_cold and fast_hot), but the
specification's ranges of 2.7 to 3.6 V and -20 to 85 C also allow corners that cross supply,
temperature, MOS and passive models against each other. We ran the short benches once at eight
such crossings, outside CI, two runs at a time. ``make crossings`` runs the same list from the
configuration ``benches/crossings.toml``. Every bench simulates the schematic, like the main
configuration, and the limits are the specification's and the project's own rows, unchanged.

Corners
-------

VDDD is 1.08 V at 2.7 V, 1.2 V at 3.0 V and 1.32 V at 3.6 V. "typ" passives means the kit's
typical rppd, MIM and npn13G2 models.

================  =====  ===========  ======  =======
Crossing          MOS    Passives     VDD     Temp
================  =====  ===========  ======  =======
ff_bcs_2v7_85     ff     bcs          2.7 V   85 C
ss_wcs_3v6_m20    ss     wcs          3.6 V   -20 C
ss_bcs_3v0_25     ss     bcs          3.0 V   25 C
ff_wcs_3v0_25     ff     wcs          3.0 V   25 C
sf_3v6_m20        sf     typ          3.6 V   -20 C
fs_3v6_m20        fs     typ          3.6 V   -20 C
sf_2v7_85         sf     typ          2.7 V   85 C
fs_2v7_85         fs     typ          2.7 V   85 C
================  =====  ===========  ======  =======

The slow and cold crossing (ss with wcs passives, 2.7 V, -20 C) is the slow_cold corner, which CI
already runs, so it was not run again here.

Results
-------

Run on 2026-12-23 on the circuits of commit 0781f9e (the amplifier with 1.5 pF of Cc and 200 pF on
VREF), six runs at a time. Each figure is the worse of codes 0 and 15 (loop, psrr), or of the seven
start-up cases.

================  ===========  ========  ============  ===========  =================  ============
Crossing          psrr         loop PM   loop GM       start-up     heater PM, settle  Rows
================  ===========  ========  ============  ===========  =================  ============
ff_bcs_2v7_85     67.3 dB      75.9 deg  20.1 dB       0.0036 %     76.8 deg, 0.37 us  met
ss_wcs_3v6_m20    76.4 dB      82.5 deg  19.4 dB       0.0009 %     74.5 deg, 0.65 us  met
ss_bcs_3v0_25     69.7 dB      78.0 deg  18.8 dB       0.0053 %     77.0 deg, 0.51 us  met
ff_wcs_3v0_25     72.8 dB      81.3 deg  20.4 dB       0.019 %      73.5 deg, 0.45 us  met
sf_3v6_m20        78.2 dB      80.3 deg  19.5 dB       0.0035 %     74.1 deg, 0.51 us  met
fs_3v6_m20        72.3 dB      80.0 deg  19.7 dB       0.0009 %     73.0 deg, 0.47 us  met
sf_2v7_85         73.0 dB      79.3 deg  19.8 dB       0.0097 %     77.9 deg, 0.49 us  met
fs_2v7_85         64.3 dB      79.1 deg  19.9 dB       0.020 %      77.1 deg, 0.46 us  met
================  ===========  ========  ============  ===========  =================  ============

The limits are 50 dB for psrr, 55 deg for both phase margins, 10 dB for the gain margin, 1 % for
every start-up case, 0.1 uA for the injector in the live state and 5 us for the heater's
settling. The injector current in the live state was 6e-24 uA or less at every crossing. The
supply bench gave 17.9 uA at ss_bcs_3v0_25 and 17.3 uA at ff_wcs_3v0_25, figures only, because
the supply current row is the specification's at typical only.

An earlier run of the same list, on the drawn core's extraction and the amplifier of commit
28d5ea6 (4 pF of Cc, 100 pF on VREF), missed the gain margin at ss_bcs_3v0_25 (7.9 dB) and
fs_2v7_85 (9.4 dB). The amplifier that is now in place has 18.8 dB or more at every crossing.

Not run here
------------

tempco and testmode were not run at any crossing. They are the long benches (budgets of 20 and
30 minutes a corner) and run at the three CI corners. The slow_cold crossing was left to CI, as said above. Every
bench in the list was run at every other crossing, and none was cut short.

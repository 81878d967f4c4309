Crossings
=========

CI judges the reference at three corners (tt, slow_cold and fast_hot), but the
specification's ranges of 2.7 to 3.6 V and -20 to 85 C also allow corners that cross supply,
temperature, MOS and passive models against each other. We ran the short benches once at eight
such crossings, outside CI, two runs at a time. ``make crossings`` runs the same list from the
configuration ``benches/crossings.toml``. Every bench simulates the drawn core's extraction with the other blocks on their schematics, and
the limits are the specification's and the project's own rows, unchanged.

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

Run at commit 28d5ea6 on 2026-12-23. Each figure is the worse of codes 0 and 15 (loop, psrr),
or of the seven start-up cases, whose worst was the hot plug everywhere but ff_wcs_3v0_25.

================  ==========  ==================================================  ===========
Crossing          Bench       Figures                                             Rows
================  ==========  ==================================================  ===========
ff_bcs_2v7_85     psrr        67.2 dB                                             met
ff_bcs_2v7_85     loop        PM 93.0 deg, GM 10.25 dB                            met
ff_bcs_2v7_85     startup     ramp 0.082 %, worst case 0.086 %                    met
ff_bcs_2v7_85     heaterloop  PM 76.8 deg, settling 0.37 us                       met
ss_wcs_3v6_m20    psrr        75.5 dB                                             met
ss_wcs_3v6_m20    loop        PM 93.7 deg, GM 31.1 dB                             met
ss_wcs_3v6_m20    startup     ramp 0.106 %, worst case 0.121 %                    met
ss_wcs_3v6_m20    heaterloop  PM 74.5 deg, settling 0.65 us                       met
ss_bcs_3v0_25     psrr        53.8 dB                                             met
ss_bcs_3v0_25     loop        PM 93.5 deg, GM 7.92 dB (8.81 dB at code 0)         **GM missed**
ss_bcs_3v0_25     startup     ramp 0.049 %, worst case 0.064 %                    met
ss_bcs_3v0_25     heaterloop  PM 77.0 deg, settling 0.51 us                       met
ss_bcs_3v0_25     supply      16.2 uA                                             no row
ff_wcs_3v0_25     psrr        72.2 dB                                             met
ff_wcs_3v0_25     loop        PM 93.5 deg, GM 34.2 dB                             met
ff_wcs_3v0_25     startup     ramp 0.113 %, worst case 0.113 %                    met
ff_wcs_3v0_25     heaterloop  PM 73.5 deg, settling 0.45 us                       met
ff_wcs_3v0_25     supply      15.6 uA                                             no row
sf_3v6_m20        psrr        77.2 dB                                             met
sf_3v6_m20        loop        PM 93.4 deg, GM 30.2 dB                             met
sf_3v6_m20        startup     ramp 0.054 %, worst case 0.064 %                    met
sf_3v6_m20        heaterloop  PM 74.1 deg, settling 0.51 us                       met
fs_3v6_m20        psrr        71.8 dB                                             met
fs_3v6_m20        loop        PM 93.3 deg, GM 29.6 dB                             met
fs_3v6_m20        startup     ramp 0.057 %, worst case 0.064 %                    met
fs_3v6_m20        heaterloop  PM 73.0 deg, settling 0.47 us                       met
sf_2v7_85         psrr        72.4 dB                                             met
sf_2v7_85         loop        PM 93.6 deg, GM 10.31 dB                            met
sf_2v7_85         startup     ramp 0.068 %, worst case 0.086 %                    met
sf_2v7_85         heaterloop  PM 77.9 deg, settling 0.49 us                       met
fs_2v7_85         psrr        64.1 dB                                             met
fs_2v7_85         loop        PM 93.6 deg, GM 9.39 dB (10.22 dB at code 0)        **GM missed**
fs_2v7_85         startup     ramp 0.069 %, worst case 0.081 %                    met
fs_2v7_85         heaterloop  PM 77.1 deg, settling 0.46 us                       met
================  ==========  ==================================================  ===========

The limits are 50 dB for psrr, 55 deg for both phase margins, 10 dB for the gain margin, 1 % for
every start-up case, 0.1 uA for the injector in the live state and 5 us for the heater's
settling. The injector current in the live state was 1.1e-23 uA or less at every crossing. The supply current row
is the specification's at typical only, so the two 3.0 V crossings give a figure and no verdict.

Misses
------

The loop's gain margin misses the project's 10 dB at two crossings, and code 15 is the worse
code at both. At ss MOS with bcs passives the phase passes -180 deg at 2.8 MHz (code 15) and 3.0 MHz (code 0),
where 7.9 and 8.8 dB of margin are left. At fs, 2.7 V and 85 C it is 9.4 dB at 2.5 MHz. The
phase margin stays near 94 deg in both. The circuit was not changed for this run. The same
gain margin row is already open at fast_hot (9.5 dB), and the other low-supply hot crossings sit
just above the limit (10.25 dB at ff with bcs, 10.31 dB at sf). These may share one cause in
the loop near 2 to 3 MHz, but it has not been looked into yet. Both crossings are listed as open
items.

Not run here
------------

tempco and testmode were not run at any crossing. They are the long benches (budgets of 20 and
30 minutes a corner) and run at the three CI corners. The slow_cold crossing was left to CI, as said above. Every
bench in the list was run at every other crossing, and none was cut short.

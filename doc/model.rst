VREF model
==========

The model gives VREF of the reference against temperature, trim code and heater state. It is
the Verilog-A module ``syltrimref_vref`` in ``model/syltrimref.va``, which ``make model``
compiles with OpenVAF into ``build/model/syltrimref.osdi``. The same equations are written in
numpy in ``python/syltrimref/model.py``, and the fit, the parameter files and the record below
all use that module. The bench ``model`` checks at every corner that the compiled model and the
Python agree within 2 uV.

Equations
---------

The model is the Brokaw core as drawn, with the divider on top:

.. code-block:: text

   VREF   = (VBE1(Tc) + 2 (R2(k) / R1) NF(Tc) VT(Tc) ln 8) / k_div

   VBE1   = VG0 (1 - Tc/T0) + VBE_ref Tc/T0 - XTI VT ln(Tc/T0) + VT ln(IC(Tc) / IC(T0))
   IC     = NF(Tc) VT ln 8 / R1(Tc)
   NF(Tc) = nf (1 + tnf (Tc - T0))
   R(Tc)  = R (1 + tc1 (Tc - T0) + tc2 (Tc - T0)^2)        for R1 and every segment of R2
   R2(k)  = (segments - k) rseg + (k rseg || Rsw(T))       for k > 0, segments rseg at k = 0
   Rsw(T) = rswitch (1 + tcswitch (T - T0))

T is the ambient temperature (``$temperature``) and T0 is tref. Tc is the temperature of the pair
and the PTAT resistors, which is T with the heater off and T + rise with it on. The tap switch and
the divider stay at T, as in the benches, which heat only the pair and R1/R2.

Code k turns on tap switch k, which shorts the k lowest segments of R2, so R2 at code 0 is all 71
segments and falls by about one segment a code. The switch's own resistance is why the step from
code 0 to 1 is 6.3 mV while the others are 7.0 mV at tt.

The emission coefficient NF and its temperature coefficient are in the equations because the
npn13G2 card has one (tnf). Without it the PTAT term rose too slowly with temperature at every
code and the fit missed by 0.41 mV at tt (see the design notes).

Ports
-----

============  =========  ==========================================================
port          direction  use
============  =========  ==========================================================
vref          output     VREF against vss, an ideal voltage source
vss           ground     reference for every pin
trim3..trim0  input      code k in binary (trim3 the most significant), 1 above vth
heat          input      1 above vth: the pair and R1/R2 are at T + rise
============  =========  ==========================================================

The trim pins take the binary code, as the IP's TRIM[3:0] in normal mode, and not the one-hot TAP
lines. vth is 0.6 V by default, half of VDDD at tt. The heating is static: the model has no
thermal time constant, and HEAT moves VREF at once.

An ngspice deck uses it as follows (the parameters are those of a fit, see below):

.. code-block:: text

   .model vrefmodel syltrimref_vref vg0=0.9872 vbe_ref=0.65095 xti=3.8458 nf=1.0272 ...
   N1 vref 0 trim3 trim2 trim1 trim0 heat vrefmodel
   .control
   pre_osdi build/model/syltrimref.osdi
   ...

Parameters
----------

Seven parameters are fitted at each corner. The resistor values, their temperature coefficients
and the divider are held at the design's and the kit's values, and the rise is measured. Only the
ratio of R2 to R1 enters VREF, so rseg is the segment's typical value at every corner.

The values below are those of ``model/params_tt.json``, ``model/params_slow_cold.json`` and
``model/params_fast_hot.json``, written by ``make model-params`` (tt) at commit e74dcb0 and ``make
model-params-corners`` (slow_cold and fast_hot) at commit 4f212bc. The model and the bench are the
same at both commits.

=========  ==================================================  ========  =========  =========  =========
parameter  meaning                                             set by    tt         slow_cold  fast_hot
=========  ==================================================  ========  =========  =========  =========
vg0        VBE1 extrapolated to 0 K (V)                        fit       0.98720    0.98816    0.98697
vbe_ref    VBE1 at tref (V)                                    fit       0.65095    0.65665    0.64755
xti        temperature exponent of the saturation current      fit       3.8458     3.7901     3.8171
nf         emission coefficient at tref                        fit       1.02717    1.02721    1.02679
tnf        temperature coefficient of nf (1/K)                 fit       1.578e-4   1.606e-4   1.449e-4
rswitch    tap switch on resistance at tref (Ohm)              fit       161.0      185.8      162.5
tcswitch   temperature coefficient of the switch (1/K)         fit       2.02e-3    1.53e-3    2.97e-3
rise       heater's rise of the pair and R1/R2 (K)             measured  14.971     14.501     15.161
tref       reference temperature (C)                           held      25         25         25
r1         R1, 18 segments (Ohm)                               design    25740      25740      25740
rseg       one segment, 11 by 2 um of rppd (Ohm)               design    1430       1430       1430
segments   segments of R2 at code 0                            design    71         71         71
tc1        rppd linear temperature coefficient (1/K)           kit       170e-6     170e-6     170e-6
tc2        rppd quadratic temperature coefficient (1/K^2)      kit       0.4e-6     0.4e-6     0.4e-6
k_div      VB over VREF, 20 of 23 divider units                design    0.869565   0.869565   0.869565
=========  ==================================================  ========  =========  =========  =========

Note that vg0 and xti are effective values, not the kit's EA (1.056 V) and XIS (2.3). The fit
puts into them everything in VREF that has no term of its own: the base current through the
divider's upper leg (about 0.5 mV at VREF), the amplifier's offset, and the curvature that NF(T)
adds to VBE1. The model is therefore meant for -20 to 85 C only.

The rise is 10 K/mW (the specification's thermal resistance) times the heater's power at code 7
and 25 C, read at the end of the bench's settling run with the heater on.

Fit and comparison
------------------

The bench ``model`` runs at each corner on the whole IP with the extracted core, the sampling
load's DC stand-in and the static code through the tap buffers, as the tempco bench does.

1. A settling run at code 7 gives the operating-point hints.
2. Two DC sweeps of all 16 codes run side by side with the heater off. The fit sweep covers -17.5
   to 82.5 C in 10 K steps (11 temperatures), and the comparison sweep -20 to 85 C in 5 K steps
   (22 temperatures). No temperature is in both, and both ends of the range are reached only by
   the comparison.
3. A second settling run turns the heater on and gives the rise. All 16 codes are then read at
   25 C with the pair and R1/R2 heated by that rise.
4. The seven parameters are fitted by least squares (scipy) on the 176 points of the fit sweep.
   A code whose fit sweep leaves the live state is left out of the fit and named in the output,
   and the bench fails if more than four are.
5. The compiled model runs in ngspice at every code, heater off over the comparison grid and
   heater on at 25 C.

``err_mv`` is the largest difference between the model and the transistors over the 352 points of
the comparison grid, and is held to 0.3 mV by the specification. The heated points at 25 C are
compared only, as ``heated_err_mv``. The bench also runs the trim procedure on the model's own
readings at 25 C and prints its code, VREF at that code (``trim_vref_v``, held to the
specification's VREF range of 1.188 to 1.212 V by the project's row ``model_vref``) and the box
tempco there.

The figures below come from those runs, each a ``signoff sim signoff/syltrimref.toml model
--corner CORNER --samples 0``. The runs were made one after another, with other simulations on the
machine. The same bench printed the same figures at commit 3dfe9bf, where it took 77, 82
and 341 s, and the corners at commit e74dcb0 took 83 and 366 s.

==================================================  ========  =========  ========
figure                                              tt        slow_cold  fast_hot
==================================================  ========  =========  ========
``err_mv``, model against transistors (mV)          0.070     0.057      0.132
``fit_err_mv``, largest residual of the fit (mV)    0.025     0.018      0.077
``heated_err_mv``, heated points at 25 C (mV)       0.043     0.053      0.038
procedure's code on the model, and its best code    7 and 7   8 and 8    6 and 6
``trim_vref_v``, VREF there at 25 C (V)             1.19815   1.19783    1.20109
tempco at that code, on the model (ppm/C)           5.83      5.22       8.83
heater power at code 7 (mW)                         1.497     1.450      1.516
bench time (s)                                      79        104        431
==================================================  ========  =========  ========

These are the codes that the README's figures give for the tempco and testmode benches on
transistors (7, 8 and 6).

Most of the remaining error is in the transistors' curves, not in the fit. VREF of every code
steps by about 45 uV between 55 and 60 C (between 50 and 55 C at slow_cold), a step that we traced
to the difference of the pair's emitter voltages and did not follow further. At fast_hot the
25 C point, where both halves of each sweep begin, sits about 25 uV above its neighbours, and
codes 0 and 1 fall up to 0.13 mV below the model above 70 C.

The heated points read up to 53 uV below the model (28 to 53 uV at tt and slow_cold, -5 to 38 uV
at fast_hot). We have not traced this. One likely share is the amplifier and the divider, which
stay at 25 C in the heated run while the fit puts their drift into the core's terms.

Parameter files and the SystemVerilog include
---------------------------------------------

``make model-params`` runs the bench at tt through ``signoff sim`` and writes
``model/params_tt.json`` from the run's fit, and ``make model-params-corners`` does the same at
slow_cold and fast_hot (``make model-params-CORNER`` runs one corner). The first key of each file
names the command and the commit it was made at. ``make model`` writes ``build/model/syltrimref_params.svh`` from the tt file, with one
``parameter real SYLTRIMREF_NAME`` line per parameter (``SYLTRIMREF_VG0``, ``SYLTRIMREF_RISE``
and so on), so that a real-valued model in the sequencer's testbench takes the same numbers.

The parameter files are not read by CI. The bench fits afresh at every corner and every run.

Record
------

``make model-record`` runs the trim procedure on the model with each corner's fitted parameters,
over heater rises of 10 to 20 K and an R2/R1 ratio 1 % below and above the drawn one (R1 alone is
scaled). For each case it prints the procedure's code, the model's best code by the box tempco
over -20 to 85 C, their difference, and both tempcos. These figures come from the model alone.

.. model record begins

Written by ``make model-record`` at commit 2827a4e864ce from the fits in ``model/params_tt.json`` (make model-params-tt (signoff sim ... model --corner tt) at commit e74dcb0d612b), ``model/params_slow_cold.json`` (make model-params-slow_cold (signoff sim ... model --corner slow_cold) at commit 4f212bcf89e8) and ``model/params_fast_hot.json`` (make model-params-fast_hot (signoff sim ... model --corner fast_hot) at commit 4f212bcf89e8).

=========  ========  ============  ====  =========  ==========  ==============  ===================
corner     rise (K)  R2/R1 change  code  best code  code error  tempco (ppm/C)  best tempco (ppm/C)
=========  ========  ============  ====  =========  ==========  ==============  ===================
tt         10        -1 %          6     6          0           8.37            8.37
tt         12.5      -1 %          6     6          0           8.37            8.37
tt         15        -1 %          6     6          0           8.37            8.37
tt         17.5      -1 %          6     6          0           8.37            8.37
tt         20        -1 %          6     6          0           8.37            8.37
tt         10        0 %           7     7          0           5.83            5.83
tt         12.5      0 %           7     7          0           5.83            5.83
tt         15        0 %           7     7          0           5.83            5.83
tt         17.5      0 %           7     7          0           5.83            5.83
tt         20        0 %           7     7          0           5.83            5.83
tt         10        +1 %          8     8          0           10.74           10.74
tt         12.5      +1 %          7     8          1           12.61           10.74
tt         15        +1 %          7     8          1           12.61           10.74
tt         17.5      +1 %          7     8          1           12.61           10.74
tt         20        +1 %          7     8          1           12.61           10.74
slow_cold  10        -1 %          7     7          0           8.81            8.81
slow_cold  12.5      -1 %          7     7          0           8.81            8.81
slow_cold  15        -1 %          7     7          0           8.81            8.81
slow_cold  17.5      -1 %          7     7          0           8.81            8.81
slow_cold  20        -1 %          7     7          0           8.81            8.81
slow_cold  10        0 %           8     8          0           5.22            5.22
slow_cold  12.5      0 %           8     8          0           5.22            5.22
slow_cold  15        0 %           8     8          0           5.22            5.22
slow_cold  17.5      0 %           8     8          0           5.22            5.22
slow_cold  20        0 %           8     8          0           5.22            5.22
slow_cold  10        +1 %          9     9          0           10.19           10.19
slow_cold  12.5      +1 %          9     9          0           10.19           10.19
slow_cold  15        +1 %          8     9          1           12.95           10.19
slow_cold  17.5      +1 %          8     9          1           12.95           10.19
slow_cold  20        +1 %          8     9          1           12.95           10.19
fast_hot   10        -1 %          6     6          0           9.73            9.73
fast_hot   12.5      -1 %          6     6          0           9.73            9.73
fast_hot   15        -1 %          6     6          0           9.73            9.73
fast_hot   17.5      -1 %          5     6          1           13.74           9.73
fast_hot   20        -1 %          5     6          1           13.74           9.73
fast_hot   10        0 %           6     6          0           8.83            8.83
fast_hot   12.5      0 %           6     6          0           8.83            8.83
fast_hot   15        0 %           6     6          0           8.83            8.83
fast_hot   17.5      0 %           6     6          0           8.83            8.83
fast_hot   20        0 %           6     6          0           8.83            8.83
fast_hot   10        +1 %          7     7          0           5.96            5.96
fast_hot   12.5      +1 %          7     7          0           5.96            5.96
fast_hot   15        +1 %          7     7          0           5.96            5.96
fast_hot   17.5      +1 %          7     7          0           5.96            5.96
fast_hot   20        +1 %          7     7          0           5.96            5.96
=========  ========  ============  ====  =========  ==========  ==============  ===================

.. model record ends

In the record above, the procedure picks the model's best code in 36 of the 45 cases and is one
code off in the other 9. Each of those has R2/R1 1 % off and a rise of 12.5 K or more. The largest
tempco at the procedure's code is 13.74 ppm/C (fast_hot, R2/R1 1 % low, 17.5 and 20 K), against
the specification's 35 ppm/C.

The planted fault
-----------------

``tests/faults/bias_divider_tap.patch`` wires the divider's third upper unit from A1 instead of
A2, so VB becomes 20/22 of VREF. The loop still holds VB, so VREF falls by about 4 % at every code
and the fit follows it. On a patched copy of commit 3dfe9bf, ``signoff sim ... model --corner tt``
printed ``trim_vref_v`` = 1.14582 V at code 7, below the row's 1.188 V, with ``err_mv`` at
0.067 mV, at slow_cold 1.14541 V at code 8 and at fast_hot 1.14871 V at code 6.

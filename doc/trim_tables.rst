.. Written by doc/trim_tables.py from the tempco run folders of the CI run of de21f4a;
   do not edit.

Conduction estimate against the specification's model, CI run of de21f4a:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - heater power (mW)
     - 1.492
     - 1.374
     - 1.645
   * - added to the supply by HEAT (mW)
     - 2.760
     - 2.267
     - 3.674
   * - step of d(k) at 10 K/mW (uV a code)
     - 365
     - 335
     - 402
   * - local rise of the pair (mK)
     - 39.1
     - 35.0
     - 45.3
   * - its step of d(k) (uV a code)
     - 0.96
     - 0.85
     - 1.11
   * - die rise after 5 ms (mK)
     - 7.1
     - 5.8
     - 9.4
   * - its step of d(k) (uV a code)
     - 0.17
     - 0.14
     - 0.23
   * - package rise, 50 K/W (K)
     - 0.138
     - 0.113
     - 0.184
   * - its step of d(k) (uV a code)
     - 3.4
     - 2.8
     - 4.5
   * - package rise, 100 K/W (K)
     - 0.276
     - 0.227
     - 0.367
   * - its step of d(k) (uV a code)
     - 6.7
     - 5.5
     - 9.0


Heater coupling and the resolution of a DC reading, CI run of de21f4a:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - largest heater-on minus heater-off reading over the codes (uV)
     - 9.8
     - 31.8
     - 11.9
   * - median over the codes (uV)
     - 9.0
     - 7.4
     - 11.0
   * - code 7 from two starts, larger difference (uV)
     - 0.0
     - 70.8
     - 30.2


The two procedures on the same parts, CI run of de21f4a:

.. list-table::
   :header-rows: 1

   * - parts
     - procedure
     - codes off by 0 / 1 / 2 or more
     - worst box tempco
   * - 3 corners
     - heating difference
     - 3 / 0 / 0
     - 8.5 ppm/C (fast_hot)
   * - 3 corners
     - level trim
     - 3 / 0 / 0
     - 8.5 ppm/C (fast_hot)
   * - 30 mismatch seeds at tt
     - heating difference
     - 22 / 8 / 0
     - 15.9 ppm/C (seed 24)
   * - 30 mismatch seeds at tt
     - level trim
     - 14 / 16 / 0
     - 27.7 ppm/C (seed 15)


VREF at 25 C at each procedure's code over the 30 mismatch seeds at tt, CI run of de21f4a:

.. list-table::
   :header-rows: 1

   * - procedure
     - mean
     - sigma
     - codes chosen
   * - heating difference
     - 1.20147 V
     - 3.63 mV
     - 2 to 12
   * - level trim
     - 1.19815 V
     - 1.89 mV
     - 3 to 12


Every part where either procedure missed the best code, CI run of de21f4a:

.. list-table::
   :header-rows: 1

   * - part
     - best code
     - heating code
     - its tempco (ppm/C)
     - level code
     - its tempco (ppm/C)
   * - seed 2
     - 9
     - 8
     - 14.8
     - 8
     - 14.8
   * - seed 3
     - 7
     - 6
     - 14.3
     - 7
     - 9.0
   * - seed 4
     - 11
     - 11
     - 10.6
     - 12
     - 13.4
   * - seed 7
     - 7
     - 6
     - 11.9
     - 7
     - 11.0
   * - seed 8
     - 11
     - 11
     - 6.2
     - 12
     - 23.9
   * - seed 9
     - 6
     - 5
     - 11.7
     - 6
     - 11.3
   * - seed 10
     - 4
     - 4
     - 6.5
     - 5
     - 17.4
   * - seed 12
     - 8
     - 8
     - 6.9
     - 9
     - 17.0
   * - seed 13
     - 8
     - 8
     - 9.6
     - 9
     - 13.4
   * - seed 14
     - 8
     - 8
     - 11.1
     - 9
     - 12.4
   * - seed 15
     - 2
     - 2
     - 10.1
     - 3
     - 27.7
   * - seed 18
     - 4
     - 3
     - 14.1
     - 3
     - 14.1
   * - seed 21
     - 8
     - 7
     - 13.2
     - 7
     - 13.2
   * - seed 22
     - 9
     - 8
     - 14.8
     - 8
     - 14.8
   * - seed 24
     - 8
     - 7
     - 15.9
     - 7
     - 15.9
   * - seed 25
     - 4
     - 4
     - 11.3
     - 5
     - 11.7
   * - seed 26
     - 11
     - 11
     - 10.9
     - 12
     - 13.1
   * - seed 27
     - 6
     - 6
     - 5.2
     - 7
     - 19.6
   * - seed 28
     - 7
     - 7
     - 9.0
     - 8
     - 14.3

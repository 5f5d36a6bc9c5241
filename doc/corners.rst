.. ==============================================================================
.. corners.rst  figures at every corner crossing
.. ==============================================================================

Corner crossings
================

This file is written by scripts/crossings.py (``make crossings``).
It was made at commit a334cf5 by ``python3 scripts/crossings.py --frame ss_3v0_p85,ff_3v6_m20``, which runs
``signoff sim scripts/crossings.toml`` with the benches noise, loop, lvlshift, pixelsweep, power, transfer, inject, wake, sequence, powerup at each point.
Every figure comes from the core extracted from its layout and the other
blocks as schematics, as signoff/column.toml simulates them.
A figure that misses its row is marked (missed), and a row that gave no
figure says so. The last column is the gain spread against the tt line.
Columns marked with * hold a row that the specification states at one
corner only (active power at tt, power-down current at ff_hot), so their
figures are printed here and judged at that corner alone.

1 Crossings
-----------

The table gives each row of the specification and the project at each point.

.. list-table::
   :header-rows: 1

   * - Point
     - noise uV
     - gain
     - INL %
     - wake ns
     - wake 1 s
     - start ns
     - inject %
     - power uW *
     - pd nA *
     - PM amp
     - PM az
     - select
     - sat V
     - shifter
     - power-up
     - states
     - gap ns
     - gain vs tt %
   * - tt
     - 113
     - 1.6597
     - 0.041
     - 256
     - 326
     - 1217
     - 0.005
     - 182.3
     - 27.0
     - 107.7
     - 94.0
     - 0.985
     - 0.158
     - 9.52
     - 0
     - 0
     - 99.9
     - +0.00
   * - ss_3v0_m20
     - 99
     - 1.6408
     - 0.044
     - 231
     - 329
     - 1218
     - 0.010
     - 163.5
     - 23.2
     - 98.9
     - 87.9
     - 0.983
     - 0.179
     - 4.96
     - 0
     - 0
     - 99.8
     - -1.14
   * - ss_3v0_p85
     - 118
     - 1.6239
     - 0.043
     - 274
     - 564
     - 1391
     - 0.032
     - 164.0
     - 24.4
     - 99.2
     - 91.7
     - 0.981
     - 0.165
     - 5.44
     - 0
     - 0
     - 99.8
     - -2.16
   * - ss_3v6_m20
     - 102
     - 1.6647
     - 0.023
     - 255
     - 369
     - 1310
     - 0.002
     - 201.6
     - 31.3
     - 105.1
     - 90.7
     - 0.982
     - 0.186
     - 4.96
     - 0
     - 0
     - 100.1
     - +0.31
   * - ss_3v6_p85
     - 121
     - 1.6501
     - 0.027
     - 281
     - 501
     - 1455
     - 0.011
     - 201.4
     - 30.3
     - 106.1
     - 94.1
     - 0.980
     - 0.172
     - 5.44
     - 0
     - 0
     - 100.1
     - -0.58
   * - ff_3v0_m20
     - 105
     - 1.6662
     - 0.069
     - 242
     - 285
     - 1028
     - 0.008
     - 163.8
     - 24.1
     - 109.2
     - 92.8
     - 0.989
     - 0.143
     - 7.87
     - 0
     - 0
     - 100.1
     - +0.40
   * - ff_3v0_p85
     - 125
     - 1.6513
     - 0.057
     - 297
     - 706
     - 1174
     - 0.007
     - 164.1
     - 26.4
     - 109.8
     - 97.1
     - 0.987
     - 0.130
     - 8.30
     - 0
     - 0
     - 100.2
     - -0.51
   * - ff_3v6_m20
     - 108
     - 1.6887
     - 0.028
     - 247
     - 272
     - 1097
     - 0.004
     - 201.7
     - 30.1
     - 112.2
     - 95.6
     - 0.987
     - 0.150
     - 7.87
     - 0
     - 0
     - 100.1
     - +1.75
   * - ff_3v6_p85
     - 128
     - 1.6756
     - 0.022
     - 294
     - 616
     - 1233
     - 0.005
     - 201.6
     - 32.7
     - 113.6
     - 99.4
     - 0.985
     - 0.136
     - 8.30
     - 0
     - 0
     - 100.2
     - +0.96
   * - sf_3v0_m20
     - 102
     - 1.6472
     - 0.059
     - 246
     - 303
     - 1128
     - 0.008
     - 163.6
     - 23.4
     - 103.3
     - 92.1
     - 0.985
     - 0.161
     - 5.14
     - 0
     - 0
     - 99.8
     - -0.75
   * - sf_3v0_p85
     - 122
     - 1.6309
     - 0.052
     - 263
     - 578
     - 1293
     - 0.011
     - 164.0
     - 24.8
     - 104.1
     - 96.5
     - 0.983
     - 0.147
     - 5.59
     - 0
     - 0
     - 100.0
     - -1.73
   * - sf_3v6_m20
     - 106
     - 1.6707
     - 0.023
     - 250
     - 248
     - 1037
     - 0.005
     - 201.4
     - 29.3
     - 109.4
     - 95.3
     - 0.984
     - 0.168
     - 5.14
     - 0
     - 0
     - 99.9
     - +0.67
   * - sf_3v6_p85
     - 125
     - 1.6566
     - 0.026
     - 266
     - 516
     - 1332
     - 0.002
     - 201.4
     - 30.7
     - 110.8
     - 99.3
     - 0.982
     - 0.154
     - 5.59
     - 0
     - 0
     - 100.0
     - -0.19
   * - fs_3v0_m20
     - 102
     - 1.6598
     - 0.062
     - 249
     - 354
     - 1109
     - 0.003
     - 164.0
     - 25.7
     - 105.6
     - 89.0
     - 0.988
     - 0.162
     - 7.74
     - 0
     - 0
     - 100.0
     - +0.01
   * - fs_3v0_p85
     - 121
     - 1.6442
     - 0.057
     - 299
     - 665
     - 1261
     - 0.009
     - 164.1
     - 25.5
     - 105.4
     - 93.0
     - 0.986
     - 0.148
     - 8.18
     - 0
     - 0
     - 100.2
     - -0.93
   * - fs_3v6_m20
     - 104
     - 1.6828
     - 0.029
     - 257
     - 293
     - 1199
     - 0.005
     - 201.6
     - 29.8
     - 110.3
     - 92.1
     - 0.986
     - 0.169
     - 7.74
     - 0
     - 0
     - 100.1
     - +1.39
   * - fs_3v6_p85
     - 123
     - 1.6692
     - 0.022
     - 297
     - 596
     - 1332
     - 0.001
     - 201.6
     - 31.5
     - 111.0
     - 95.7
     - 0.984
     - 0.155
     - 8.18
     - 0
     - 0
     - 100.1
     - +0.57
   * - tt_passive_bcs
     - 116
     - 1.6595
     - 0.037
     - 256
     - 320
     - 1143
     - 0.002
     - 181.8
     - 27.0
     - 106.7
     - 93.1
     - 0.985
     - 0.138
     - 6.46
     - 0
     - 0
     - 100.1
     - -0.01
   * - tt_passive_wcs
     - 110
     - 1.6597
     - 0.041
     - 257
     - 339
     - 1288
     - 0.002
     - 182.8
     - 27.0
     - 108.8
     - 94.9
     - 0.985
     - 0.179
     - 6.46
     - 0
     - 0
     - 100.1
     - +0.00

2 Whole column
--------------

The frame bench ran at the points below.

.. list-table::
   :header-rows: 1

   * - Point
     - function (V/V)
     - x above vdda (V)
   * - ss_3v0_p85
     - 1.598
     - 0.000
   * - ff_3v6_m20
     - 1.674
     - 0.263

3 Mismatch
----------

Ten fixed-seed mismatch samples of the transfer bench at tt (``signoff sim scripts/mismatch.toml transfer --corner tt --samples 10``)
give a column-to-column gain sigma of 0.052 % of the mean (nominal gain 1.6597), from Cin, Cf, the SF and the rest of the chain.

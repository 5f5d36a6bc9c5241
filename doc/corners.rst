.. ==============================================================================
.. corners.rst  figures at every corner crossing
.. ==============================================================================

Corner crossings
================

This file is written by scripts/crossings.py (``make crossings``).
It was made at commit beca2e7 by ``python3 scripts/crossings.py --frame ss_3v0_p85,ff_3v6_m20``, which runs
``signoff sim scripts/crossings.toml`` with the benches noise, loop, lvlshift, pixelsweep, power, transfer, inject, wake, sequence, powerup, overexpose at each point.
Every figure comes from the core, the pixels and the injection row extracted
from their layouts and the sink and the clamp as schematics, as
signoff/column.toml simulates them.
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
     - col over V
     - x over V
     - over ratio
     - memory mV
     - clamp INL %
     - gain vs tt %
   * - tt
     - 112
     - 1.6616
     - 0.056
     - 256
     - 332
     - 1233
     - 0.005
     - 185.6
     - 27.3
     - 109.6
     - 94.7
     - 0.992
     - 0.158
     - 9.52
     - 0
     - 0
     - 99.9
     - 0.880
     - 0.000
     - 1.434
     - 0.114
     - 0.0049
     - +0.00
   * - ss_3v0_m20
     - 98
     - 1.6439
     - 0.069
     - 246
     - 340
     - 1227
     - 0.013
     - 166.5
     - 23.4
     - 100.8
     - 88.8
     - 0.995
     - 0.179
     - 4.96
     - 0
     - 0
     - 99.8
     - 0.549
     - 0.000
     - 1.487
     - 0.179
     - 0.0019
     - -1.06
   * - ss_3v0_p85
     - 118
     - 1.6252
     - 0.068
     - 285
     - 571
     - 1402
     - 0.033
     - 167.0
     - 24.6
     - 101.1
     - 92.4
     - 0.990
     - 0.165
     - 5.44
     - 0
     - 0
     - 99.8
     - 0.610
     - 0.000
     - 1.376
     - 0.550 (missed)
     - 0.0159 (missed)
     - -2.19
   * - ss_3v6_m20
     - 102
     - 1.6674
     - 0.040
     - 259
     - 374
     - 1324
     - 0.003
     - 205.1
     - 31.5
     - 107.1
     - 91.6
     - 0.993
     - 0.186
     - 4.96
     - 0
     - 0
     - 100.1
     - 0.955
     - 0.004
     - 1.618
     - 0.124
     - 0.0039
     - +0.35
   * - ss_3v6_p85
     - 121
     - 1.6512
     - 0.035
     - 283
     - 506
     - 1471
     - 0.004
     - 205.0
     - 30.5
     - 108.0
     - 94.8
     - 0.986
     - 0.172
     - 5.44
     - 0
     - 0
     - 100.1
     - 1.013
     - 0.016
     - 1.511
     - 0.449 (missed)
     - 0.0029
     - -0.62
   * - ff_3v0_m20
     - 104
     - 1.6686
     - 0.093
     - 247
     - 290
     - 1042
     - 0.014
     - 166.9
     - 24.3
     - 110.8
     - 93.3
     - 0.999
     - 0.143
     - 7.87
     - 0
     - 0
     - 100.1
     - 0.753
     - 0.000
     - 1.345
     - 0.067
     - 0.0034
     - +0.43
   * - ff_3v0_p85
     - 124
     - 1.6486
     - 0.287
     - 298
     - 707
     - 1188
     - 0.015
     - 167.1
     - 26.7
     - 111.4
     - 97.3
     - 1.024
     - 0.130
     - 8.30
     - 0
     - 0
     - 100.2
     - 0.825
     - 0.000
     - 1.236
     - 0.115
     - 0.2217 (missed)
     - -0.78
   * - ff_3v6_m20
     - 107
     - 1.6908
     - 0.042
     - 250
     - 277
     - 1124
     - 0.001
     - 205.4
     - 30.2
     - 113.0
     - 96.0
     - 0.996
     - 0.150
     - 7.87
     - 0
     - 0
     - 100.1
     - 1.173
     - 0.148
     - 1.464
     - 0.052
     - 0.0051
     - +1.76
   * - ff_3v6_p85
     - 127
     - 1.6761
     - 0.037
     - 294
     - 622
     - 1255
     - 0.008
     - 205.3
     - 32.9
     - 114.3
     - 99.4
     - 0.992
     - 0.136
     - 8.30
     - 0
     - 0
     - 100.2
     - 1.238
     - 0.257
     - 1.358
     - 0.107
     - 0.0035
     - +0.88
   * - sf_3v0_m20
     - 102
     - 1.6501
     - 0.083
     - 251
     - 311
     - 1142
     - 0.011
     - 166.6
     - 23.6
     - 105.4
     - 92.8
     - 0.996
     - 0.161
     - 5.14
     - 0
     - 0
     - 99.8
     - 0.608
     - 0.000
     - 1.448
     - 0.107
     - 0.0017
     - -0.69
   * - sf_3v0_p85
     - 121
     - 1.6318
     - 0.095
     - 261
     - 584
     - 1308
     - 0.012
     - 167.0
     - 25.0
     - 106.0
     - 96.9
     - 0.993
     - 0.147
     - 5.59
     - 0
     - 0
     - 100.0
     - 0.670
     - 0.000
     - 1.336
     - 0.247 (missed)
     - 0.0339 (missed)
     - -1.79
   * - sf_3v6_m20
     - 105
     - 1.6732
     - 0.041
     - 253
     - 295
     - 1220
     - 0.001
     - 205.0
     - 29.5
     - 111.1
     - 95.9
     - 0.994
     - 0.168
     - 5.14
     - 0
     - 0
     - 99.9
     - 1.013
     - 0.094
     - 1.575
     - 0.092
     - 0.0044
     - +0.70
   * - sf_3v6_p85
     - 124
     - 1.6576
     - 0.032
     - 263
     - 520
     - 1363
     - 0.008
     - 205.0
     - 30.9
     - 112.4
     - 99.5
     - 0.987
     - 0.154
     - 5.59
     - 0
     - 0
     - 100.0
     - 1.073
     - 0.142
     - 1.467
     - 0.216 (missed)
     - 0.0033
     - -0.24
   * - fs_3v0_m20
     - 101
     - 1.6624
     - 0.084
     - 255
     - 361
     - 1119
     - 0.005
     - 167.0
     - 25.9
     - 107.5
     - 89.8
     - 0.998
     - 0.162
     - 7.74
     - 0
     - 0
     - 100.0
     - 0.712
     - 0.000
     - 1.387
     - 0.101
     - 0.0008
     - +0.05
   * - fs_3v0_p85
     - 120
     - 1.6439
     - 0.167
     - 302
     - 705
     - 1274
     - 0.018
     - 167.1
     - 25.7
     - 107.2
     - 93.5
     - 1.005
     - 0.148
     - 8.18
     - 0
     - 0
     - 100.2
     - 0.760
     - 0.000
     - 1.277
     - 0.222 (missed)
     - 0.1009 (missed)
     - -1.07
   * - fs_3v6_m20
     - 104
     - 1.6850
     - 0.044
     - 260
     - 298
     - 1214
     - 0.001
     - 205.2
     - 29.9
     - 111.8
     - 92.9
     - 0.995
     - 0.169
     - 7.74
     - 0
     - 0
     - 100.1
     - 1.128
     - 0.046
     - 1.509
     - 0.061
     - 0.0044
     - +1.41
   * - fs_3v6_p85
     - 123
     - 1.6700
     - 0.029
     - 297
     - 602
     - 1349
     - 0.006
     - 205.2
     - 31.7
     - 112.6
     - 96.3
     - 0.990
     - 0.155
     - 8.18
     - 0
     - 0
     - 100.1
     - 1.174
     - 0.136
     - 1.403
     - 0.209 (missed)
     - 0.0052
     - +0.51
   * - tt_passive_bcs
     - 115
     - 1.6613
     - 0.051
     - 257
     - 324
     - 1158
     - 0.002
     - 185.1
     - 27.3
     - 108.5
     - 93.6
     - 0.992
     - 0.138
     - 6.46
     - 0
     - 0
     - 100.1
     - 0.889
     - 0.000
     - 1.423
     - 0.089
     - 0.0057
     - -0.01
   * - tt_passive_wcs
     - 109
     - 1.6616
     - 0.056
     - 257
     - 344
     - 1308
     - 0.005
     - 186.1
     - 27.3
     - 110.7
     - 95.6
     - 0.992
     - 0.179
     - 6.46
     - 0
     - 0
     - 100.1
     - 0.868
     - 0.000
     - 1.445
     - 0.167
     - 0.0041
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
     - 1.600
     - 0.000
   * - ff_3v6_m20
     - 1.677
     - 0.319

3 Mismatch
----------

Ten fixed-seed mismatch samples of the transfer bench at tt (``signoff sim scripts/mismatch.toml transfer --corner tt --samples 10``)
give a column-to-column gain sigma of 0.045 % of the mean (nominal gain 1.6616), from Cin, Cf, the SF and the rest of the chain.

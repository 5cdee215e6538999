..
   Written by tools/blocks.py levels from the dcchart bench; regenerate with make levels.

Node levels (V)
---------------

================================== ============ ============ ============ ============ ============
Node                               ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
S1 node                                   0.747        0.696        0.673        0.638        0.587
S1 midpoint reference vrl                 0.750        0.691        0.672        0.638        0.570
S1 X                                      0.161        0.208        0.205        0.199        0.231
S1 output                                 0.298        0.303        0.298        0.281        0.283
S2 X1                                     0.167        0.203        0.205        0.201        0.226
S2 node 1                                 0.596        0.682        0.680        0.665        0.723
S2 B1 output                              0.159        0.264        0.276        0.278        0.353
S2 X3                                     0.161        0.208        0.213        0.211        0.237
S2 node 2                                 0.736        0.655        0.643        0.613        0.514
S2 output                                 0.301        0.292        0.292        0.278        0.256
S3 X1                                     0.168        0.202        0.204        0.200        0.224
S3 node 1                                 0.598        0.680        0.679        0.665        0.717
S3 B1 output                              0.160        0.263        0.276        0.278        0.349
S3 X3                                     0.161        0.208        0.213        0.211        0.237
S3 node 2                                 0.729        0.667        0.647        0.613        0.554
S3 output                                 0.293        0.299        0.293        0.276        0.281
S4 X1                                     0.173        0.205        0.206        0.202        0.226
S4 node 1                                 0.598        0.664        0.660        0.645        0.687
S4 B1 output                              0.160        0.250        0.260        0.262        0.323
S4 X3                                     0.161        0.208        0.213        0.211        0.237
S4 node 2                                 0.730        0.660        0.647        0.616        0.529
S4 output                                 0.300        0.293        0.293        0.278        0.257
output pins                               0.596        0.600        0.592        0.560        0.553
section output reference vref             0.299        0.297        0.295        0.279        0.269
================================== ============ ============ ============ ============ ============

Branch currents (uA)
--------------------

================================== ============ ============ ============ ============ ============
Branch                             ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
S1 common gate                            122.8        191.7        216.2        235.1        275.8
S2 common gate of Gm1                      84.2        213.0        221.1        219.1        356.6
S2 common gate of Gm3                     124.3        189.2        189.9        178.7        251.9
S4 common gate of Gm1                      67.7        198.0        206.1        205.9        343.2
S4 common gate of Gm3                     123.9        189.5        190.1        178.9        252.8
S2 B1                                     139.1        194.8        226.6        250.0        288.6
S2 B2                                     505.2        446.6        508.9        526.7        419.0
S1 follower                               639.0        636.5        711.5        750.6        715.1
S2 node-1 load                             72.0        160.0        159.3        159.3        284.9
S1 cmfb X sink                            166.1         76.8        107.4        170.2         62.5
supply current (mA)                       12.00        14.69        16.12        16.85        18.95
================================== ============ ============ ============ ============ ============

Smallest Vds - Vdsat of the conducting section devices at rest (V)
-------------------------------------------------------------------

================================== ============ ============ ============ ============ ============
                                   ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
margin                                    0.007       -0.011        0.042        0.045       -0.006
================================== ============ ============ ============ ============ ============

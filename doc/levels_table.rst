..
   Written by tools/blocks.py levels from the dcchart bench; regenerate with make levels.

Node levels (V)
---------------

================================== ============ ============ ============ ============ ============
Node                               ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
S1 node                                   0.748        0.696        0.673        0.638        0.587
S1 midpoint reference vrl                 0.732        0.688        0.663        0.630        0.568
S1 X                                      0.163        0.208        0.206        0.199        0.231
S1 output                                 0.298        0.302        0.297        0.281        0.283
S2 X1                                     0.156        0.196        0.198        0.195        0.220
S2 node 1                                 0.601        0.683        0.682        0.667        0.723
S2 B1 output                              0.163        0.265        0.278        0.280        0.353
S2 X3                                     0.162        0.208        0.213        0.211        0.237
S2 node 2                                 0.737        0.657        0.645        0.614        0.515
S2 output                                 0.301        0.293        0.293        0.278        0.257
S3 X1                                     0.156        0.195        0.198        0.195        0.218
S3 node 1                                 0.602        0.681        0.682        0.667        0.718
S3 B1 output                              0.163        0.263        0.278        0.280        0.349
S3 X3                                     0.162        0.208        0.213        0.211        0.237
S3 node 2                                 0.731        0.670        0.648        0.614        0.556
S3 output                                 0.294        0.300        0.294        0.277        0.282
S4 X1                                     0.161        0.197        0.199        0.196        0.220
S4 node 1                                 0.602        0.665        0.663        0.647        0.687
S4 B1 output                              0.163        0.250        0.262        0.263        0.323
S4 X3                                     0.162        0.208        0.213        0.211        0.237
S4 node 2                                 0.731        0.661        0.648        0.616        0.530
S4 output                                 0.301        0.294        0.294        0.279        0.258
output pins                               0.596        0.600        0.592        0.560        0.553
section output reference vref             0.299        0.297        0.295        0.279        0.269
================================== ============ ============ ============ ============ ============

Branch currents (uA)
--------------------

================================== ============ ============ ============ ============ ============
Branch                             ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
S1 common gate                            114.0        190.1        211.9        230.6        274.4
S2 common gate of Gm1                     127.2        263.9        279.4        281.7        420.0
S2 common gate of Gm3                     122.6        188.9        188.9        177.8        251.6
S4 common gate of Gm1                     107.0        246.4        261.7        266.2        404.3
S4 common gate of Gm3                     122.3        189.2        189.1        177.9        252.5
S2 B1                                     141.4        195.1        227.9        251.3        288.9
S2 B2                                     509.6        452.0        513.1        530.5        424.3
S1 follower                               645.6        640.0        714.7        753.8        719.4
S2 node-1 load                            117.2        210.8        218.5        222.8        348.3
S1 cmfb X sink                            147.7         68.8         95.1        157.4         54.6
supply current (mA)                       12.48        15.24        16.74        17.52        19.62
================================== ============ ============ ============ ============ ============

Smallest Vds - Vdsat of the conducting section devices at rest (V)
-------------------------------------------------------------------

================================== ============ ============ ============ ============ ============
                                   ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
margin                                    0.014       -0.011        0.047        0.049       -0.006
================================== ============ ============ ============ ============ ============

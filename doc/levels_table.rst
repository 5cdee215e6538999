..
   Written by tools/blocks.py levels from the dcchart bench; regenerate with make levels.

Node levels (V)
---------------

================================== ============ ============ ============ ============ ============
Node                               ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
S1 node                                   0.752        0.688        0.671        0.638        0.569
S1 midpoint reference vrl                 0.732        0.688        0.663        0.630        0.568
S1 X                                      0.164        0.207        0.206        0.199        0.229
S1 output                                 0.301        0.296        0.296        0.282        0.269
S2 X1                                     0.156        0.195        0.198        0.195        0.219
S2 node 1                                 0.602        0.682        0.682        0.667        0.721
S2 B1 output                              0.163        0.264        0.278        0.280        0.351
S2 X3                                     0.162        0.208        0.213        0.211        0.237
S2 node 2                                 0.734        0.665        0.646        0.613        0.535
S2 output                                 0.298        0.299        0.294        0.278        0.270
S3 X1                                     0.156        0.195        0.198        0.195        0.219
S3 node 1                                 0.602        0.682        0.682        0.667        0.720
S3 B1 output                              0.163        0.264        0.278        0.280        0.351
S3 X3                                     0.162        0.208        0.213        0.211        0.237
S3 node 2                                 0.734        0.662        0.647        0.614        0.537
S3 output                                 0.297        0.294        0.293        0.277        0.269
S4 X1                                     0.161        0.197        0.199        0.196        0.219
S4 node 1                                 0.602        0.664        0.662        0.647        0.685
S4 B1 output                              0.163        0.249        0.261        0.263        0.322
S4 X3                                     0.162        0.208        0.213        0.211        0.237
S4 node 2                                 0.728        0.669        0.650        0.616        0.550
S4 output                                 0.299        0.299        0.295        0.279        0.271
output pins                               0.598        0.595        0.591        0.560        0.541
section output reference vref             0.299        0.297        0.295        0.279        0.269
================================== ============ ============ ============ ============ ============

Branch currents (uA)
--------------------

================================== ============ ============ ============ ============ ============
Branch                             ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
S1 common gate                            112.2        194.0        212.6        230.4        285.0
S2 common gate of Gm1                     125.7        267.3        280.0        281.5        429.5
S2 common gate of Gm3                     122.4        189.4        189.0        177.7        252.8
S4 common gate of Gm1                     105.4        250.2        262.6        265.9        415.9
S4 common gate of Gm3                     122.1        189.6        189.2        177.8        253.7
S2 B1                                     141.6        194.5        227.8        251.4        287.4
S2 B2                                     504.9        461.9        515.3        529.8        452.0
S1 follower                               649.0        633.0        713.3        754.2        700.2
S2 node-1 load                            117.2        210.9        218.5        222.8        348.6
S1 cmfb X sink                            147.9         68.4         95.1        157.4         54.2
supply current (mA)                       12.48        15.24        16.74        17.52        19.61
================================== ============ ============ ============ ============ ============

Smallest Vds - Vdsat of the conducting section devices at rest (V)
-------------------------------------------------------------------

================================== ============ ============ ============ ============ ============
                                   ss_cold      ss_hot       tt           ff_cold      ff_hot_low  
================================== ============ ============ ============ ============ ============
margin                                    0.015       -0.011        0.047        0.049       -0.003
================================== ============ ============ ============ ============ ============

..
   Written by tools/blocks.py levels from the dcchart bench; regenerate with make levels REV=3 (the cells of cells/rev3).

Node levels (V)
---------------

================================== ============ ============ ============ ============ ============ ============ ============
Node                               tt           ss_cold      ss_hot       ff_cold      ff_hot_low   ss_cold_bcs  ff_cold_wcs 
================================== ============ ============ ============ ============ ============ ============ ============
S1 midpoint reference vrl                 0.404        0.338        0.399        0.398        0.438        0.001        0.375
S1 X                                      0.191        0.172        0.196        0.177        0.224        0.444        0.167
S1 output                                 0.407        0.373        0.401        0.356        0.478        0.001        0.378
S2 X1                                     0.191        0.164        0.194        0.191        0.214        0.001        0.170
S2 node 1                                 0.632        0.552        0.641        1.213        0.673        0.071        0.585
S2 B1 output                              0.242        0.130        0.236        0.705        0.317        0.011        0.220
S2 X3                                     0.211        0.166        0.205        0.284        0.234        0.064        0.200
S2 node 2                                 0.545        0.573        0.557        0.004        0.382        0.502        0.548
S2 output                                 0.201        0.158        0.205        0.234        0.160        0.071        0.201
S3 X1                                     0.191        0.160        0.194        0.197        0.208        0.065        0.170
S3 node 1                                 0.626        0.558        0.635        1.211        0.657        0.135        0.582
S3 B1 output                              0.238        0.135        0.231        0.701        0.304        0.013        0.217
S3 X3                                     0.211        0.166        0.205        0.316        0.234        0.065        0.200
S3 node 2                                 0.536        0.664        0.544        0.001        0.502        0.583        0.545
S3 output                                 0.201        0.222        0.202        0.268        0.234        0.135        0.201
S4 X1                                     0.190        0.172        0.193        0.204        0.220        0.124        0.169
S4 node 1                                 0.614        0.954        0.623        1.197        0.893        0.143        0.574
S4 B1 output                              0.228        0.418        0.221        0.684        0.453        0.021        0.210
S4 X3                                     0.211        0.255        0.205        0.420        0.264        0.069        0.200
S4 node 2                                 0.492        0.001        0.494        0.000        0.032        0.590        0.520
S4 output                                 0.203        0.335        0.207        0.448        0.303        0.143        0.202
output pins                               0.601        0.562        0.632        0.439        0.470        0.671        0.605
section output reference vref             0.200        0.190        0.202        0.193        0.195        0.183        0.201
X-sink line vbs2                          0.262        0.332        0.260        0.264        0.195        0.134        0.255
X-sink line vbs3                          0.241        0.318        0.237        0.247        0.168        0.224        0.241
X-sink line vbs4                          0.243        0.320        0.239        0.248        0.169        0.249        0.243
================================== ============ ============ ============ ============ ============ ============ ============

Branch currents (uA)
--------------------

================================== ============ ============ ============ ============ ============ ============ ============
Branch                             tt           ss_cold      ss_hot       ff_cold      ff_hot_low   ss_cold_bcs  ff_cold_wcs 
================================== ============ ============ ============ ============ ============ ============ ============
S1 common gate                            198.4         75.9        155.5        326.0        189.3          0.0        204.4
S2 common gate of Gm1                     259.2        150.4        228.3        337.9        319.4          0.0        221.1
S2 common gate of Gm3                     242.0        183.5        211.5         19.6        294.7         35.8        212.0
S4 common gate of Gm1                     261.9        148.2        232.1        219.6        325.2          0.0        223.2
S4 common gate of Gm3                     241.9          4.8        211.3          0.1        117.7         61.1        212.0
S2 B1                                     201.0        114.7        176.5        565.9        261.6          0.0        203.3
S2 B2                                     318.5        234.1        273.9          0.0        185.9        403.4        429.1
S2 node-1 load                            313.2        234.5        299.3        826.4        411.7          0.0        233.4
S1 cmfb X sink                            248.4        239.2        197.5        336.3        238.9         49.2        269.5
supply current (mA)                       15.34        11.50        13.50        17.90        18.07         4.56        14.76
================================== ============ ============ ============ ============ ============ ============ ============

Smallest Vds - Vdsat of the conducting section devices at rest (V)
-------------------------------------------------------------------

================================== ============ ============ ============ ============ ============ ============ ============
                                   tt           ss_cold      ss_hot       ff_cold      ff_hot_low   ss_cold_bcs  ff_cold_wcs 
================================== ============ ============ ============ ============ ============ ============ ============
margin                                    0.021       -0.341        0.010       -0.576       -0.383       -0.094        0.022
================================== ============ ============ ============ ============ ============ ============ ============

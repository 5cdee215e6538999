..
   Written by tools/blocks.py levels from the dcchart bench; regenerate with make levels REV=3 (the cells of cells/rev3).

Node levels (V)
---------------

================================== ============ ============ ============ ============ ============ ============ ============
Node                               tt           ss_cold      ss_hot       ff_cold      ff_hot_low   ss_cold_bcs  ff_cold_wcs 
================================== ============ ============ ============ ============ ============ ============ ============
S1 midpoint reference vrl                 0.404        0.338        0.399        0.398        0.438        0.360        0.375
S1 X                                      0.191        0.164        0.196        0.183        0.214        0.179        0.167
S1 output                                 0.407        0.340        0.401        0.401        0.442        0.363        0.378
S2 X1                                     0.191        0.162        0.194        0.185        0.212        0.176        0.170
S2 node 1                                 0.632        0.551        0.640        0.610        0.672        0.570        0.585
S2 B1 output                              0.242        0.129        0.235        0.239        0.317        0.145        0.220
S2 X3                                     0.211        0.166        0.205        0.213        0.234        0.178        0.200
S2 node 2                                 0.600        0.663        0.620        0.574        0.518        0.650        0.591
S2 output                                 0.201        0.190        0.204        0.193        0.195        0.186        0.200
S3 X1                                     0.191        0.162        0.194        0.185        0.211        0.176        0.170
S3 node 1                                 0.626        0.558        0.635        0.605        0.656        0.576        0.581
S3 B1 output                              0.238        0.135        0.231        0.235        0.304        0.150        0.217
S3 X3                                     0.211        0.166        0.205        0.213        0.234        0.178        0.200
S3 node 2                                 0.595        0.660        0.612        0.570        0.514        0.644        0.589
S3 output                                 0.200        0.190        0.202        0.193        0.197        0.186        0.200
S4 X1                                     0.190        0.162        0.193        0.184        0.209        0.176        0.169
S4 node 1                                 0.614        0.573        0.623        0.595        0.624        0.589        0.574
S4 B1 output                              0.228        0.146        0.221        0.227        0.278        0.161        0.210
S4 X3                                     0.211        0.166        0.205        0.213        0.234        0.178        0.200
S4 node 2                                 0.565        0.636        0.582        0.542        0.473        0.613        0.568
S4 output                                 0.203        0.192        0.207        0.194        0.198        0.188        0.202
output pins                               0.639        0.707        0.658        0.619        0.543        0.672        0.661
section output reference vref             0.200        0.190        0.202        0.193        0.195        0.186        0.201
X-sink line vbs2                          0.262        0.332        0.260        0.264        0.195        0.342        0.255
X-sink line vbs3                          0.241        0.318        0.237        0.247        0.168        0.324        0.241
X-sink line vbs4                          0.243        0.320        0.239        0.248        0.169        0.325        0.243
================================== ============ ============ ============ ============ ============ ============ ============

Branch currents (uA)
--------------------

================================== ============ ============ ============ ============ ============ ============ ============
Branch                             tt           ss_cold      ss_hot       ff_cold      ff_hot_low   ss_cold_bcs  ff_cold_wcs 
================================== ============ ============ ============ ============ ============ ============ ============
S1 common gate                            198.4        116.5        155.4        250.3        243.8        146.0        204.5
S2 common gate of Gm1                     259.2        169.2        228.2        285.1        344.6        220.7        221.1
S2 common gate of Gm3                     242.1        183.8        211.7        270.9        295.2        236.9        212.1
S4 common gate of Gm1                     262.3        169.1        232.5        286.4        354.5        219.2        223.6
S4 common gate of Gm3                     242.0        183.7        211.5        270.8        295.0        236.8        212.1
S2 B1                                     200.8        114.3        176.2        213.3        261.0        115.6        203.2
S2 B2                                     697.4        615.2        609.2        744.2        670.8        539.3        838.4
S2 node-1 load                            312.2        232.8        297.0        316.5        408.8        304.5        234.8
S1 cmfb X sink                            248.3        236.4        197.4        331.4        237.2        287.0        269.5
supply current (mA)                       18.53        14.12        16.41        20.22        21.44        15.71        18.27
================================== ============ ============ ============ ============ ============ ============ ============

Smallest Vds - Vdsat of the conducting section devices at rest (V)
-------------------------------------------------------------------

================================== ============ ============ ============ ============ ============ ============ ============
                                   tt           ss_cold      ss_hot       ff_cold      ff_hot_low   ss_cold_bcs  ff_cold_wcs 
================================== ============ ============ ============ ============ ============ ============ ============
margin                                    0.021        0.024        0.010        0.031        0.021        0.032        0.022
================================== ============ ============ ============ ============ ============ ============ ============

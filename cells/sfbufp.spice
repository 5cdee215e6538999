* sfbufp: PMOS source follower
.subckt sfbufp in out vbp vdd vss
* bulk on source: no body effect, gain near unity
* wide for a low Vsg: node 2 at 0.25 V lands near 0.75 V
xm1 vss in out out sg13_lv_pmos w=160u l=0.13u ng=32
* 700 uA source, of which R4 and the next R1 take part
xm2 out vbp vdd vdd sg13_lv_pmos w=132u l=1u ng=16
.ends sfbufp

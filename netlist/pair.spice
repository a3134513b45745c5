* -----------------------------------------------------------------------------
* pair.spice
* NMOS input pair of one op-amp
* -----------------------------------------------------------------------------
* Junction areas: as = ad = w*0.29u, ps = pd = 2*w + ng*0.58u.

.subckt pair INP INN D1 D2 TAIL VSS
* 25.6 um2 a side keeps each gate near 0.2 pF
XM1 D1 INP TAIL VSS sg13_lv_nmos w=16u l=1.6u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u
XM2 D2 INN TAIL VSS sg13_lv_nmos w=16u l=1.6u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u
.ends pair

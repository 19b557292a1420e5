* ladder: 16-unit rppd reference string
.subckt ladder vref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss

* 16 equal units of about 5 kOhm, 37.5 uA from 3.0 V. At 10 kOhm a mid-scale
* tap (40 kOhm Thevenin) took up to 8.75 us to settle Cfb and Cdec.
xr1 t1 vss vss rppd w=0.5u l=9.7u
xr2 t2 t1 vss rppd w=0.5u l=9.7u
xr3 t3 t2 vss rppd w=0.5u l=9.7u
xr4 t4 t3 vss rppd w=0.5u l=9.7u
xr5 t5 t4 vss rppd w=0.5u l=9.7u
xr6 t6 t5 vss rppd w=0.5u l=9.7u
xr7 t7 t6 vss rppd w=0.5u l=9.7u
xr8 t8 t7 vss rppd w=0.5u l=9.7u
xr9 t9 t8 vss rppd w=0.5u l=9.7u
xr10 t10 t9 vss rppd w=0.5u l=9.7u
xr11 t11 t10 vss rppd w=0.5u l=9.7u
xr12 t12 t11 vss rppd w=0.5u l=9.7u
xr13 t13 t12 vss rppd w=0.5u l=9.7u
xr14 t14 t13 vss rppd w=0.5u l=9.7u
xr15 t15 t14 vss rppd w=0.5u l=9.7u
xr16 vref t15 vss rppd w=0.5u l=9.7u

.ends ladder

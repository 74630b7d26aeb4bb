* shared supply pair of the electrode cap: ten sections of 25 nH, 0.05 ohm and 10 pF
* (50 ohm, 0.5 ns each), with every node tap brought out
.subckt soplar_ladder s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10
l1 s0 a1 25n
r1 a1 s1 0.05
c1 s1 0 10p
l2 s1 a2 25n
r2 a2 s2 0.05
c2 s2 0 10p
l3 s2 a3 25n
r3 a3 s3 0.05
c3 s3 0 10p
l4 s3 a4 25n
r4 a4 s4 0.05
c4 s4 0 10p
l5 s4 a5 25n
r5 a5 s5 0.05
c5 s5 0 10p
l6 s5 a6 25n
r6 a6 s6 0.05
c6 s6 0 10p
l7 s6 a7 25n
r7 a7 s7 0.05
c7 s7 0 10p
l8 s7 a8 25n
r8 a8 s8 0.05
c8 s8 0 10p
l9 s8 a9 25n
r9 a9 s9 0.05
c9 s9 0 10p
l10 s9 a10 25n
r10 a10 s10 0.05
c10 s10 0 10p
.ends

* 50 ohm and 10 nF termination at each end of the pair
.subckt soplar_term node
rt node mid 50
ct mid 0 10n
.ends

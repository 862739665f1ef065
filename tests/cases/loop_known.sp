Double injection on a loop with a known gain

* T = gm1 R1 / (1 + s R1 C1) * gm2 (R2 || Rb) / (1 + s (R2 || Rb) C2), broken between a and b
G1 x 0 b 0 1m
R1 x 0 10k
C1 x 0 15.9p
G2 0 a x 0 1m
R2 a 0 10k
C2 a 0 1.59p
Rb b 0 10k
Vt b a dc 0 ac 0
It 0 b dc 0 ac 0

.control
set num_threads=1
alter @vt[acmag] = 1
ac dec 100 1 10g
wrdata known_tv.data v(a) v(b)
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 100 1 10g
wrdata known_ti.data i(vt)
.endc
.end

* linear integrator, A = T gm/C = 1/8 with a 40 kHz leak pole

* input current, 0.5 A into each side in opposite phase
iinp 0 xp dc 0 ac 0.5
iinn 0 xn dc 0 ac -0.5

* each side: C and a leak at the node, gm out through an ammeter
cp xp 0 100p
cn xn 0 100p
rleakp xp 0 40k
rleakn xn 0 40k
gp outp 0 xp 0 160u
gn outn 0 xn 0 160u
vam_p outp 0 0
vam_n outn 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
ac dec 10 200k 400k
wrdata case_gain.txt i(vam_p) i(vam_n)
.endc
.end

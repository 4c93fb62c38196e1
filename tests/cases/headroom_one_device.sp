* one NMOS and two PMOS through saturation, for the headroom arithmetic

.lib cornerMOShv.lib mos_tt

* NMOS with its drain swept from 0.6 V to 0.1 V
vgn gn 0 0.9
vdn dn 0 pwl(0 0.6 10n 0.1)
xn dn gn 0 0 sg13_hv_nmos w=10u l=1u ng=1

* PMOS with its drain swept from 2.7 V to 3.2 V under vdd
vdd vdd 0 3.3
vgp gp 0 2.4
vdp dp 0 pwl(0 2.7 10n 3.2)
xp dp gp vdd vdd sg13_hv_pmos w=10u l=1u ng=1

* the same PMOS with drain and source named the other way round
xq vdd gp dp vdd sg13_hv_pmos w=10u l=1u ng=1

.control
set num_threads=1
save v(dn) v(dp) @n.xn.nsg13_hv_nmos[vds] @n.xn.nsg13_hv_nmos[vdss]
save @n.xp.nsg13_hv_pmos[vds] @n.xp.nsg13_hv_pmos[vdss] @n.xq.nsg13_hv_pmos[vds] @n.xq.nsg13_hv_pmos[vdss]
tran 0.1n 10n 0 0.1n
set filetype=binary
write headroom_one_device.raw
.endc
.end

sentad supply current armed and in power-down

.include cells/sentad.sp
.include benches/fixture.sp

.param vdd=1.8 vmon=1.8
.option noinit klu itl1=500

vvmon vmon_drive 0 {vmon}
vclr clr_drive 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vpd pd_drive 0 pwl(0 0 5u 0 5.001u {vdd})

.control
set num_threads=1
save i(vdd) i(viref)
tran 10n 10u
meas tran armed_vdd avg i(vdd) from=2u to=4.5u
meas tran armed_ref avg i(viref) from=2u to=4.5u
meas tran pd_vdd avg i(vdd) from=8u to=10u
meas tran pd_ref avg i(viref) from=8u to=10u
let armed_ua = (armed_ref - armed_vdd) * 1e6
let pd_na = (pd_ref - pd_vdd) * 1e9
print armed_ua pd_na
.endc

.end

* trial sources, altered by the bench before each trial

vvmon vmon_drive 0 pwl(0 {vmon} 350n {vmon} 355n {vmon+0.3} 400n {vmon+0.3} 405n {vmon})
vclr clr_drive 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vpd pd_drive 0 pwl(0 0 300n 0 301n 0)

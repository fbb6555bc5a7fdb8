* trial sources, altered by the bench before each trial

vvmon vmon_drive 0 pwl(0 {vmon} 500n {vmon} 505n {vmon+0.3} 550n {vmon+0.3} 555n {vmon})
vclr clr_drive 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vpd pd_drive 0 pwl(0 0 300n 0 301n 0)

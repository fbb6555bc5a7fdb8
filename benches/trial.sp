* trial sources, altered by the bench before each trial

vvmon vmon_drive 0 pwl(0 {vmon} 220n {vmon} 225n {vmon+0.3} 270n {vmon+0.3} 275n {vmon})
vclr clr_drive 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vpd pd_drive 0 pwl(0 0 300n 0 301n 0)
* time-step marks, zero volts, only their breakpoints matter
vstep step_mark 0 pwl(0 0 1 0)
rstep step_mark 0 1k

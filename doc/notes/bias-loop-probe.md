# VB loop probe

The VB loop closed entirely inside sb_bias (driver drains, replica composite gate and the port VB were one net), so a bench could not insert a probe in series with the loop. The replica's composite gate now has a port of its own, VBR, which the top level ties to VB. The cmloop bench opens both loops in benches/open_loops.spice and prints the VB loop's margin as vb_pm_deg.

# VB loop probe

The VB loop closes entirely inside sb_bias (driver drains, replica composite gate and the port VB are one net), so a bench that only includes the subcircuit cannot insert a Tian probe in series with the loop. The phase margin was measured on a copy of sb_bias with the probe inserted between the driver node and VB, outside the project. A bench of its own needs the loop to cross a port, for example a separate port for the replica composite gate that the top level ties to VB.

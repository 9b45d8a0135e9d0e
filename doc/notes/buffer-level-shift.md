# Buffer input level at tt and ff_hot

With OUT at 0.8 V, buf_op puts IN at 0.88 V at ss_cold, 1.02 V at tt and 1.17 V at ff_hot. The level shift is the NMOS gate-source voltage less the PMOS source-gate voltage, and the PMOS LVT threshold moves far more across corners than the NMOS one (0.47 V to 0.11 V against 0.55 V to 0.42 V here). A narrower PMOS would pull IN down at ff_hot but would also raise the PMOS voltage at ss_cold and remove the midpoint margin. This is not fixed. The core's load nodes must therefore accept up to 1.17 V at ff_hot (where VDD is 1.98 V) and 1.02 V at tt, which is above the planned 0.65 to 0.95 V window.

# Bench probe names

Every whole-circuit bench read the main cell's current from v(xdut.xcore.xmain_sb), the name that signoff gives the flattened net XMAIN/SB in the extracted core. The schematic has no such net, so each bench stopped under `--schematic` with "v(xdut.xcore.xmain_sb) is not a node", and the model's benches chose between the two names by a substitution in model/netlist.py.

sb_gm now brings SB and INL out as ports. sb_core joins the main cell's to main_sb and main_inl and the replica's to replica_sb and replica_inl, and the layout script labels these four nets on their metal3 trunks in the top cell, without making them ports. Both views then carry the same names, the benches and the model probe v(xdut.xcore.main_sb) and v(xcore.main_inl), and the substitution is gone. The devices, the wiring and the extracted capacitance are unchanged, and LVS still matches. The margins bench reads devices inside the core and stays on the schematic.

Every extracted figure at tt is unchanged except the systematic offset, 1.5125 uV against 1.5145 uV before. signoff writes the wiring capacitors sorted by net name, so the new names reorder them and move the solver's rounding; the offset deck with the old capacitor order and the new names gives 1.5145 uV again.

# Corners of the benches. The issue "The spine" fixes the two extreme corners;
# where the specification fixes a voltage (the 0 to 1.2 V supply ramp), the
# bench uses it at every corner. The ESD diodes (sg13g2_esd.lib) have no
# corner or statistical sections: they are the same at every corner.
# Each corner pairs the device corners with the extraction it is simulated on:
# all three are simulated on the one post-layout netlist (typical extraction;
# Magic's IHP tech file gives one RC set).
corners:
  tt:
    mos: mos_tt
    res: res_typ
    cap: cap_typ
    temp_c: 27
    vdd_v: 1.2
    extraction: typical
  slow:
    mos: mos_ss
    res: res_wcs
    cap: cap_wcs
    temp_c: 125
    vdd_v: 1.08
    extraction: typical
  fast:
    mos: mos_ff
    res: res_bcs
    cap: cap_bcs
    temp_c: -40
    vdd_v: 1.32
    extraction: typical
order: [tt, slow, fast]

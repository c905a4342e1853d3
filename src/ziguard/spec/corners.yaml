# Corners of the benches. The issue "The spine" fixes the two extreme corners;
# where the specification fixes a voltage (the 0 to 1.2 V supply ramp), the
# bench uses it at every corner. The ESD diodes (sg13g2_esd.lib) have no
# corner or statistical sections: they are the same at every corner.
#
# Each corner pairs the device corners with the extraction corner its
# post-layout netlist is extracted at (`extraction`, one of
# extraction_corners below): tt the typical extraction, slow the high-R
# high-C one, fast the low-R low-C one. The extraction writes one post-layout
# netlist per corner, <extract dir>/<design>.<corner>.post.spice, whose first
# line names the corner and its extraction corner; the benches read each
# corner's own netlist and fail when that line is missing, garbled, or names
# another corner or another extraction corner than the pair below
# (ziguard.benches.common.corner_netlist). ziguard.corners.check_pairs holds
# the pairs: the mos_tt corner on the target column, mos_ss on max with
# Magic's hrhc variant, mos_ff on min with its lrlc variant.
extraction_corners:
  # The kit's Magic extraction tech file (ihp-sg13g2-extract.tech, section
  # extract) declares `style ngspice variants (),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)`:
  # () is the typical style; hr/lr select high/low wiring and via resistance,
  # hc/lc high/low capacitance. `column` names the column of the
  # SG13G2 Process Specification Rev. 1.2, sections 2.13 and 2.14 (min /
  # target / max sheet resistance of each metal and resistance of each via)
  # the extraction's wiring R is taken from. The wiring R is then taken at
  # the corner's temp_c with the specification's temperature coefficients of
  # sheet resistance (section 2.13, Attachment A.af).
  typical:
    # Magic's typical style ngspice(); target sheet and via R (sections 2.13, 2.14)
    magic_style: "ngspice()"
    column: target
  high_rc:
    # Magic's variant ngspice(hrhc): high R, high C; max sheet and via R (sections 2.13, 2.14)
    magic_style: "ngspice(hrhc)"
    column: max
  low_rc:
    # Magic's variant ngspice(lrlc): low R, low C; min sheet and via R (sections 2.13, 2.14)
    magic_style: "ngspice(lrlc)"
    column: min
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
    extraction: high_rc
  fast:
    mos: mos_ff
    res: res_bcs
    cap: cap_bcs
    temp_c: -40
    vdd_v: 1.32
    extraction: low_rc
order: [tt, slow, fast]

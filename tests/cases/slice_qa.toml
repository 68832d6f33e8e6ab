# Cases of decks/slice_qa.drc. tests/cases/deck_cases.py makes each from the drawn layout of its
# base with the edits given, in um, and the case passes when exactly the rules in `fails` fail.
# A one-step case moves one edge by the kit's 5 nm grid step past the limit of its rule.

[[case]]
name = "fa_mirror"
base = "FA_MIRROR"
about = "FA_MIRROR as drawn"
fails = []
edits = []

[[case]]
name = "pp_and_fa"
base = "PP_AND_FA"
about = "PP_AND_FA as drawn"
fails = []
edits = []

[[case]]
name = "outline_narrow"
base = "FA_MIRROR"
about = "prBoundary one grid step narrower than the family width"
fails = ["outline"]
edits = [{ op = "stretch", layers = ["189/4"], window = [7.67, -0.01, 7.69, 7.57], by = [-0.005, 0.0] }]

[[case]]
name = "outline_wide"
base = "FA_MIRROR"
about = "prBoundary one grid step wider than the family width"
fails = ["outline"]
edits = [{ op = "stretch", layers = ["189/4"], window = [7.67, -0.01, 7.69, 7.57], by = [0.005, 0.0] }]

[[case]]
name = "outline_short"
base = "FA_MIRROR"
about = "prBoundary one grid step lower than the slice height"
fails = ["outline"]
edits = [{ op = "stretch", layers = ["189/4"], window = [-0.01, 7.55, 7.69, 7.57], by = [0.0, -0.005] }]

[[case]]
name = "outline_tall"
base = "FA_MIRROR"
about = "prBoundary one grid step higher than the slice height"
fails = ["outline"]
edits = [{ op = "stretch", layers = ["189/4"], window = [-0.01, 7.55, 7.69, 7.57], by = [0.0, 0.005] }]

[[case]]
name = "outline_off_origin"
base = "FA_MIRROR"
about = "prBoundary of the right size, one grid step right of the origin"
fails = ["outline"]
edits = [{ op = "move", layers = ["189/4"], window = [-0.01, -0.01, 7.69, 7.57], by = [0.005, 0.0] }]

[[case]]
name = "rail_vss_short"
base = "FA_MIRROR"
about = "the bottom VSS rail and its pin one grid step short of the right edge"
fails = ["rails"]
edits = [{ op = "stretch", layers = ["8/0", "8/2"], window = [7.67, -0.23, 7.69, 0.23], by = [-0.005, 0.0] }]

[[case]]
name = "rail_vss_long"
base = "FA_MIRROR"
about = "the bottom VSS rail and its pin one grid step past the right edge"
fails = ["rails", "crossing"]
edits = [{ op = "stretch", layers = ["8/0", "8/2"], window = [7.67, -0.23, 7.69, 0.23], by = [0.005, 0.0] }]

[[case]]
name = "rail_vdd_narrow"
base = "FA_MIRROR"
about = "the VDD rail and its pin one grid step narrower, top edge lowered"
fails = ["rails"]
edits = [{ op = "stretch", layers = ["8/0", "8/2"], window = [-0.01, 3.995, 7.69, 4.005], by = [0.0, -0.005] }]

[[case]]
name = "rail_vdd_wide"
base = "FA_MIRROR"
about = "the VDD rail and its pin one grid step wider, top edge raised"
fails = ["rails", "keep_out"]
edits = [{ op = "stretch", layers = ["8/0", "8/2"], window = [-0.01, 3.995, 7.69, 4.005], by = [0.0, 0.005] }]

[[case]]
name = "rail_vdd_raised"
base = "FA_MIRROR"
about = "the VDD rail, its pin and label one grid step up"
fails = ["rails", "keep_out"]
edits = [{ op = "move", layers = ["8/0", "8/2", "8/25"], window = [-0.01, 3.55, 7.69, 4.01], by = [0.0, 0.005] }]

[[case]]
name = "rail_vdd_drawn_narrow"
base = "FA_MIRROR"
about = "the VDD rail's Metal1 one grid step narrower under an unchanged pin"
fails = ["rails"]
edits = [{ op = "stretch", layers = ["8/0"], window = [-0.01, 3.995, 7.69, 4.005], by = [0.0, -0.005] }]

[[case]]
name = "rail_label_missing"
base = "FA_MIRROR"
about = "the VDD rail without its label"
fails = ["rails"]
edits = [{ op = "delete", layers = ["8/25"], window = [3.8, 3.7, 3.9, 3.9] }]

[[case]]
name = "rail_label_wrong"
base = "FA_MIRROR"
about = "the VDD rail labelled VSS"
fails = ["rails"]
edits = [{ op = "relabel", layer = "8/25", window = [3.8, 3.7, 3.9, 3.9], text = "VSS" }]

[[case]]
name = "pin_ta_left"
base = "FA_MIRROR"
about = "the A wire with both pins one grid step left of tA"
fails = ["pins"]
edits = [{ op = "move", layers = ["10/0", "10/2", "10/25"], window = [0.85, 0.0, 1.07, 7.56], by = [-0.005, 0.0] }]

[[case]]
name = "pin_ta_right"
base = "FA_MIRROR"
about = "the A wire with both pins one grid step right of tA"
fails = ["pins"]
edits = [{ op = "move", layers = ["10/0", "10/2", "10/25"], window = [0.85, 0.0, 1.07, 7.56], by = [0.005, 0.0] }]

[[case]]
name = "pin_yb_down"
base = "PP_AND_FA"
about = "the B wire with both pins one grid step below yB"
fails = ["pins"]
edits = [{ op = "move", layers = ["30/0", "30/2", "30/25"], window = [-0.01, 1.15, 7.69, 1.37], by = [0.0, -0.005] }]

[[case]]
name = "pin_yb_up"
base = "PP_AND_FA"
about = "the B wire with both pins one grid step above yB"
fails = ["pins"]
edits = [{ op = "move", layers = ["30/0", "30/2", "30/25"], window = [-0.01, 1.15, 7.69, 1.37], by = [0.0, 0.005] }]

[[case]]
name = "pin_yc_up"
base = "FA_MIRROR"
about = "the CI pin shape and label one grid step above yC, its wire in place"
fails = ["pins", "keep_out"]
edits = [{ op = "move", layers = ["30/2", "30/25"], window = [7.19, 2.41, 7.69, 2.63], by = [0.0, 0.005] }]

[[case]]
name = "pin_narrow"
base = "FA_MIRROR"
about = "the top A pin one grid step narrower than metal2.pin_width"
fails = ["pins", "keep_out"]
edits = [{ op = "stretch", layers = ["10/2"], window = [0.85, 7.07, 0.87, 7.57], by = [0.005, 0.0] }]

[[case]]
name = "pin_wide"
base = "FA_MIRROR"
about = "the top A pin one grid step wider than metal2.pin_width"
fails = ["pins"]
edits = [{ op = "stretch", layers = ["10/2"], window = [0.85, 7.07, 0.87, 7.57], by = [-0.005, 0.0] }]

[[case]]
name = "pin_shallow"
base = "FA_MIRROR"
about = "the top A pin one grid step shallower than metal2.pin_depth"
fails = ["pins"]
edits = [{ op = "stretch", layers = ["10/2"], window = [0.85, 7.075, 1.07, 7.085], by = [0.0, 0.005] }]

[[case]]
name = "pin_deep"
base = "FA_MIRROR"
about = "the top A pin one grid step deeper than metal2.pin_depth"
fails = ["pins"]
edits = [{ op = "stretch", layers = ["10/2"], window = [0.85, 7.075, 1.07, 7.085], by = [0.0, -0.005] }]

[[case]]
name = "pin_inset"
base = "FA_MIRROR"
about = "the top A pin and label one grid step below the top edge, its wire reaching the edge"
fails = ["pins", "keep_out"]
edits = [{ op = "move", layers = ["10/2", "10/25"], window = [0.85, 7.07, 1.07, 7.57], by = [0.0, -0.005] }]

[[case]]
name = "pin_label_wrong"
base = "FA_MIRROR"
about = "the top A pin labelled X"
fails = ["pins"]
edits = [{ op = "relabel", layer = "10/25", window = [0.9, 7.3, 1.0, 7.35], text = "X" }]

[[case]]
name = "pin_label_missing"
base = "FA_MIRROR"
about = "the top A pin without its label"
fails = ["pins"]
edits = [{ op = "delete", layers = ["10/25"], window = [0.9, 7.3, 1.0, 7.35] }]

[[case]]
name = "pin_label_twice"
base = "FA_MIRROR"
about = "the top A pin with a second label A"
fails = ["pins"]
edits = [{ op = "add", layer = "10/25", text = "A", at = [0.96, 7.4] }]

[[case]]
name = "pin_label_stray"
base = "FA_MIRROR"
about = "a label A on Metal2 away from every pin"
fails = ["pins"]
edits = [{ op = "add", layer = "10/25", text = "A", at = [2.0, 3.0] }]

[[case]]
name = "pin_missing"
base = "FA_MIRROR"
about = "the Y pin at the top of tS deleted with its label"
fails = ["pins", "keep_out"]
edits = [{ op = "delete", layers = ["10/2", "10/25"], window = [4.69, 7.07, 4.91, 7.57] }]

[[case]]
name = "pin_extra"
base = "FA_MIRROR"
about = "a B pin on yB at the left edge, which the ripple-carry plan does not hold"
fails = ["pins"]
edits = [
  { op = "add", layer = "30/0", box = [0.0, 1.16, 0.48, 1.36] },
  { op = "add", layer = "30/2", box = [0.0, 1.16, 0.48, 1.36] },
  { op = "add", layer = "30/25", text = "B", at = [0.24, 1.26] },
]

[[case]]
name = "pin_side_metal2"
base = "FA_MIRROR"
about = "a Metal2 pin at the left edge, where pins are on Metal3"
fails = ["pins"]
edits = [
  { op = "add", layer = "10/0", box = [0.0, 3.0, 0.48, 3.2] },
  { op = "add", layer = "10/2", box = [0.0, 3.0, 0.48, 3.2] },
  { op = "add", layer = "10/25", text = "A", at = [0.24, 3.1] },
]

[[case]]
name = "pin_other_layer"
base = "FA_MIRROR"
about = "a pin shape on Metal4"
fails = ["pins"]
edits = [
  { op = "add", layer = "50/0", box = [2.0, 2.0, 2.2, 2.2] },
  { op = "add", layer = "50/2", box = [2.0, 2.0, 2.2, 2.2] },
]

[[case]]
name = "cdl_extra_port"
base = "FA_MIRROR"
about = "the CDL's subcircuit with a port Z that the plan does not hold"
fails = ["pins"]
edits = []
cdl = { replace = [".SUBCKT FA_MIRROR A X Y CI S CO VDD VSS", ".SUBCKT FA_MIRROR A X Y CI S CO VDD VSS Z"] }

[[case]]
name = "cdl_without_port"
base = "FA_MIRROR"
about = "the CDL's subcircuit without the port A, which the plan holds"
fails = ["pins"]
edits = []
cdl = { replace = [".SUBCKT FA_MIRROR A X Y CI S CO VDD VSS", ".SUBCKT FA_MIRROR X Y CI S CO VDD VSS"] }

[[case]]
name = "cdl_continued"
base = "FA_MIRROR"
about = "the CDL's port list continued on a second line"
fails = []
edits = []
cdl = { replace = [".SUBCKT FA_MIRROR A X Y CI S CO VDD VSS", ".SUBCKT FA_MIRROR A X Y CI\n+ S CO VDD VSS"] }

[[case]]
name = "crossing_metal2"
base = "FA_MIRROR"
about = "the A wire one grid step past the top edge, its pin unchanged"
fails = ["crossing"]
edits = [{ op = "stretch", layers = ["10/0"], window = [0.85, 7.555, 1.07, 7.565], by = [0.0, 0.005] }]

[[case]]
name = "crossing_gatpoly"
base = "FA_MIRROR"
about = "GatPoly one grid step past the left edge"
fails = ["crossing", "keep_out"]
edits = [{ op = "add", layer = "5/0", box = [-0.005, 5.0, 0.2, 5.2] }]

[[case]]
name = "crossing_tie_activ"
base = "FA_MIRROR"
about = "the bottom substrate tie's Activ one grid step past its half-band below the edge"
fails = ["crossing", "ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [-0.01, -0.155, 7.69, -0.145], by = [0.0, -0.005] }]

[[case]]
name = "keep_out_activ_at_limit"
base = "FA_MIRROR"
about = "a activ box 0.105 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "1/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_activ_past"
base = "FA_MIRROR"
about = "a activ box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "1/0", box = [0.1, 5.0, 0.3, 5.2] }]

[[case]]
name = "keep_out_gatpoly_at_limit"
base = "FA_MIRROR"
about = "a gatpoly box 0.090 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "5/0", box = [0.09, 5.0, 0.29, 5.2] }]

[[case]]
name = "keep_out_gatpoly_past"
base = "FA_MIRROR"
about = "a gatpoly box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "5/0", box = [0.085, 5.0, 0.285, 5.2] }]

[[case]]
name = "keep_out_cont_at_limit"
base = "FA_MIRROR"
about = "a cont box 0.090 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "6/0", box = [0.09, 5.0, 0.29, 5.2] }]

[[case]]
name = "keep_out_cont_past"
base = "FA_MIRROR"
about = "a cont box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "6/0", box = [0.085, 5.0, 0.285, 5.2] }]

[[case]]
name = "keep_out_metal1_at_limit"
base = "FA_MIRROR"
about = "a metal1 box 0.090 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "8/0", box = [0.09, 5.0, 0.29, 5.2] }]

[[case]]
name = "keep_out_metal1_past"
base = "FA_MIRROR"
about = "a metal1 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "8/0", box = [0.085, 5.0, 0.285, 5.2] }]

[[case]]
name = "keep_out_via1_at_limit"
base = "FA_MIRROR"
about = "a via1 box 0.110 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "19/0", box = [0.11, 5.0, 0.31, 5.2] }]

[[case]]
name = "keep_out_via1_past"
base = "FA_MIRROR"
about = "a via1 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "19/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_metal2_at_limit"
base = "FA_MIRROR"
about = "a metal2 box 0.105 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "10/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_metal2_past"
base = "FA_MIRROR"
about = "a metal2 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "10/0", box = [0.1, 5.0, 0.3, 5.2] }]

[[case]]
name = "keep_out_via2_at_limit"
base = "FA_MIRROR"
about = "a via2 box 0.110 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "29/0", box = [0.11, 5.0, 0.31, 5.2] }]

[[case]]
name = "keep_out_via2_past"
base = "FA_MIRROR"
about = "a via2 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "29/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_metal3_at_limit"
base = "FA_MIRROR"
about = "a metal3 box 0.105 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "30/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_metal3_past"
base = "FA_MIRROR"
about = "a metal3 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "30/0", box = [0.1, 5.0, 0.3, 5.2] }]

[[case]]
name = "keep_out_via3_at_limit"
base = "FA_MIRROR"
about = "a via3 box 0.110 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "49/0", box = [0.11, 5.0, 0.31, 5.2] }]

[[case]]
name = "keep_out_via3_past"
base = "FA_MIRROR"
about = "a via3 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "49/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_metal4_at_limit"
base = "FA_MIRROR"
about = "a metal4 box 0.105 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "50/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_metal4_past"
base = "FA_MIRROR"
about = "a metal4 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "50/0", box = [0.1, 5.0, 0.3, 5.2] }]

[[case]]
name = "keep_out_via4_at_limit"
base = "FA_MIRROR"
about = "a via4 box 0.110 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "66/0", box = [0.11, 5.0, 0.31, 5.2] }]

[[case]]
name = "keep_out_via4_past"
base = "FA_MIRROR"
about = "a via4 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "66/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_metal5_at_limit"
base = "FA_MIRROR"
about = "a metal5 box 0.105 um from the left edge, half its least space"
fails = []
edits = [{ op = "add", layer = "67/0", box = [0.105, 5.0, 0.305, 5.2] }]

[[case]]
name = "keep_out_metal5_past"
base = "FA_MIRROR"
about = "a metal5 box one grid step nearer the left edge than half its least space"
fails = ["keep_out"]
edits = [{ op = "add", layer = "67/0", box = [0.1, 5.0, 0.3, 5.2] }]

[[case]]
name = "keep_out_metal2_right_at_limit"
base = "FA_MIRROR"
about = "Metal2 0.105 um from the right edge"
fails = []
edits = [{ op = "add", layer = "10/0", box = [7.375, 5.0, 7.575, 5.2] }]

[[case]]
name = "keep_out_metal2_right_past"
base = "FA_MIRROR"
about = "Metal2 one grid step nearer the right edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "10/0", box = [7.38, 5.0, 7.58, 5.2] }]

[[case]]
name = "keep_out_metal3_top_at_limit"
base = "FA_MIRROR"
about = "Metal3 0.105 um from the top edge"
fails = []
edits = [{ op = "add", layer = "30/0", box = [3.0, 7.255, 3.2, 7.455] }]

[[case]]
name = "keep_out_metal3_top_past"
base = "FA_MIRROR"
about = "Metal3 one grid step nearer the top edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "30/0", box = [3.0, 7.26, 3.2, 7.46] }]

[[case]]
name = "keep_out_via1_bottom_at_limit"
base = "FA_MIRROR"
about = "Via1 0.11 um from the bottom edge"
fails = []
edits = [{ op = "add", layer = "19/0", box = [5.0, 0.11, 5.19, 0.3] }]

[[case]]
name = "keep_out_via1_bottom_past"
base = "FA_MIRROR"
about = "Via1 one grid step nearer the bottom edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "19/0", box = [5.0, 0.105, 5.19, 0.295] }]

[[case]]
name = "nwell_top_in"
base = "FA_MIRROR"
about = "the NWell band's top edge one grid step lower"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["31/0"], window = [-0.01, 5.855, 7.69, 5.865], by = [0.0, -0.005] }]

[[case]]
name = "nwell_top_out"
base = "FA_MIRROR"
about = "the NWell band's top edge one grid step higher"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["31/0"], window = [-0.01, 5.855, 7.69, 5.865], by = [0.0, 0.005] }]

[[case]]
name = "nwell_bottom_in"
base = "FA_MIRROR"
about = "the NWell band's bottom edge one grid step higher"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["31/0"], window = [-0.01, 1.695, 7.69, 1.705], by = [0.0, 0.005] }]

[[case]]
name = "nwell_bottom_out"
base = "FA_MIRROR"
about = "the NWell band's bottom edge one grid step lower"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["31/0"], window = [-0.01, 1.695, 7.69, 1.705], by = [0.0, -0.005] }]

[[case]]
name = "nwell_short"
base = "FA_MIRROR"
about = "NWell one grid step short of the right edge"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["31/0"], window = [7.67, 1.69, 7.69, 5.87], by = [-0.005, 0.0] }]

[[case]]
name = "nwell_past"
base = "FA_MIRROR"
about = "NWell one grid step past the right edge"
fails = ["wells", "crossing"]
edits = [{ op = "stretch", layers = ["31/0"], window = [7.67, 1.69, 7.69, 5.87], by = [0.005, 0.0] }]

[[case]]
name = "psd_inner_down"
base = "FA_MIRROR"
about = "the bottom PMOS pSD band's inner edge one grid step lower"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["14/0"], window = [-0.01, 3.595, 7.69, 3.605], by = [0.0, -0.005] }]

[[case]]
name = "psd_inner_up"
base = "FA_MIRROR"
about = "the bottom PMOS pSD band's inner edge one grid step higher"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["14/0"], window = [-0.01, 3.595, 7.69, 3.605], by = [0.0, 0.005] }]

[[case]]
name = "psd_outer_down"
base = "FA_MIRROR"
about = "the bottom PMOS pSD band's outer edge one grid step lower"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["14/0"], window = [-0.01, 1.695, 7.69, 1.705], by = [0.0, -0.005] }]

[[case]]
name = "psd_outer_up"
base = "FA_MIRROR"
about = "the bottom PMOS pSD band's outer edge one grid step higher"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["14/0"], window = [-0.01, 1.695, 7.69, 1.705], by = [0.0, 0.005] }]

[[case]]
name = "psd_short"
base = "FA_MIRROR"
about = "the top PMOS pSD band one grid step short of the right edge"
fails = ["wells"]
edits = [{ op = "stretch", layers = ["14/0"], window = [7.67, 3.95, 7.69, 5.87], by = [-0.005, 0.0] }]

[[case]]
name = "ntap_missing"
base = "FA_MIRROR"
about = "the NWell tie's Activ deleted"
fails = ["ties"]
edits = [{ op = "delete", layers = ["1/0"], window = [0.23, 3.62, 7.45, 3.94] }]

[[case]]
name = "ntap_short"
base = "FA_MIRROR"
about = "the NWell tie one grid step short at its right end"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [7.43, 3.62, 7.45, 3.94], by = [-0.005, 0.0] }]

[[case]]
name = "ntap_long"
base = "FA_MIRROR"
about = "the NWell tie one grid step long at its right end"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [7.43, 3.62, 7.45, 3.94], by = [0.005, 0.0] }]

[[case]]
name = "ntap_no_contact"
base = "FA_MIRROR"
about = "the NWell tie without its contacts"
fails = ["ties"]
edits = [{ op = "delete", layers = ["6/0"], window = [0.23, 3.62, 7.45, 3.94] }]

[[case]]
name = "ptap_short"
base = "FA_MIRROR"
about = "the bottom substrate tie's Activ one grid step short of the right edge"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [7.67, -0.16, 7.69, 0.16], by = [-0.005, 0.0] }]

[[case]]
name = "ptap_narrow"
base = "FA_MIRROR"
about = "the bottom substrate tie's Activ one grid step lower at its top edge"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [-0.01, 0.145, 7.69, 0.155], by = [0.0, -0.005] }]

[[case]]
name = "ptap_psd_short"
base = "FA_MIRROR"
about = "the bottom tie's pSD one grid step short of its overhang at the right"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["14/0"], window = [7.745, -0.19, 7.755, 0.19], by = [-0.005, 0.0] }]

[[case]]
name = "ptap_psd_long"
base = "FA_MIRROR"
about = "the bottom tie's pSD one grid step past its overhang at the right"
fails = ["ties", "crossing"]
edits = [{ op = "stretch", layers = ["14/0"], window = [7.745, -0.19, 7.755, 0.19], by = [0.005, 0.0] }]

[[case]]
name = "ptap_psd_high"
base = "FA_MIRROR"
about = "the bottom tie's pSD one grid step higher at its top edge"
fails = ["ties", "crossing"]
edits = [{ op = "stretch", layers = ["14/0"], window = [-0.08, 0.175, 7.76, 0.185], by = [0.0, 0.005] }]

[[case]]
name = "ptap_contact_right"
base = "FA_MIRROR"
about = "one contact of the bottom tie one grid step right of its half-pitch point"
fails = ["ties"]
edits = [{ op = "move", layers = ["6/0"], window = [3.51, -0.09, 3.69, 0.09], by = [0.005, 0.0] }]

[[case]]
name = "ptap_contact_up"
base = "FA_MIRROR"
about = "one contact of the bottom tie one grid step above the edge"
fails = ["ties"]
edits = [{ op = "move", layers = ["6/0"], window = [3.51, -0.09, 3.69, 0.09], by = [0.0, 0.005] }]

[[case]]
name = "ptap_no_contact"
base = "FA_MIRROR"
about = "the bottom tie without its contacts"
fails = ["ties"]
edits = [{ op = "delete", layers = ["6/0"], window = [-0.01, -0.09, 7.69, 0.09] }]

[[case]]
name = "strap_removed"
base = "FA_MIRROR"
about = "FA_MIRROR without its VSS strap"
fails = ["strap"]
edits = [{ op = "delete", layers = ["10/0"], window = [7.09, 0.15, 7.31, 7.41] }]

[[case]]
name = "pp_strap_removed"
base = "PP_AND_FA"
about = "PP_AND_FA without its VSS strap"
fails = ["strap"]
edits = [{ op = "delete", layers = ["10/0"], window = [1.33, 0.15, 1.55, 7.41] }]
[[case]]
name = "outline_off_origin_left"
base = "FA_MIRROR"
about = "prBoundary of the right size, one grid step left of the origin"
fails = ["outline"]
edits = [{ op = "move", layers = ["189/4"], window = [-0.01, -0.01, 7.69, 7.57], by = [-0.005, 0.0] }]

[[case]]
name = "outline_off_origin_down"
base = "FA_MIRROR"
about = "prBoundary of the right size, one grid step below the origin"
fails = ["outline"]
edits = [{ op = "move", layers = ["189/4"], window = [-0.01, -0.01, 7.69, 7.57], by = [0.0, -0.005] }]

[[case]]
name = "rail_vss_short_left"
base = "FA_MIRROR"
about = "the bottom VSS rail and its pin one grid step short of the left edge"
fails = ["rails"]
edits = [{ op = "stretch", layers = ["8/0", "8/2"], window = [-0.01, -0.23, 0.01, 0.23], by = [0.005, 0.0] }]

[[case]]
name = "rail_vdd_lowered"
base = "FA_MIRROR"
about = "the VDD rail, its pin and label one grid step down"
fails = ["rails", "keep_out"]
edits = [{ op = "move", layers = ["8/0", "8/2", "8/25"], window = [-0.01, 3.55, 7.69, 4.01], by = [0.0, -0.005] }]

[[case]]
name = "pin_yc_down"
base = "FA_MIRROR"
about = "the CI pin shape and label one grid step below yC, its wire in place"
fails = ["pins", "keep_out"]
edits = [{ op = "move", layers = ["30/2", "30/25"], window = [7.19, 2.41, 7.69, 2.63], by = [0.0, -0.005] }]

[[case]]
name = "psd_past"
base = "FA_MIRROR"
about = "the top PMOS pSD band one grid step past the right edge"
fails = ["wells", "crossing"]
edits = [{ op = "stretch", layers = ["14/0"], window = [7.67, 3.95, 7.69, 5.87], by = [0.005, 0.0] }]

[[case]]
name = "ntap_left_short"
base = "FA_MIRROR"
about = "the NWell tie one grid step short at its left end"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [0.23, 3.62, 0.25, 3.94], by = [0.005, 0.0] }]

[[case]]
name = "ntap_left_long"
base = "FA_MIRROR"
about = "the NWell tie one grid step long at its left end"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [0.23, 3.62, 0.25, 3.94], by = [-0.005, 0.0] }]

[[case]]
name = "ntap_low"
base = "FA_MIRROR"
about = "the NWell tie's top edge one grid step lower"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [0.23, 3.925, 7.45, 3.935], by = [0.0, -0.005] }]

[[case]]
name = "ntap_high"
base = "FA_MIRROR"
about = "the NWell tie's top edge one grid step higher"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [0.23, 3.925, 7.45, 3.935], by = [0.0, 0.005] }]

[[case]]
name = "ptap_psd_low"
base = "FA_MIRROR"
about = "the bottom tie's pSD one grid step lower at its bottom edge"
fails = ["ties", "crossing"]
edits = [{ op = "stretch", layers = ["14/0"], window = [-0.08, -0.185, 7.76, -0.175], by = [0.0, -0.005] }]

[[case]]
name = "ptap_contact_left"
base = "FA_MIRROR"
about = "one contact of the bottom tie one grid step left of its half-pitch point"
fails = ["ties"]
edits = [{ op = "move", layers = ["6/0"], window = [3.51, -0.09, 3.69, 0.09], by = [-0.005, 0.0] }]

[[case]]
name = "ptap_contact_down"
base = "FA_MIRROR"
about = "one contact of the bottom tie one grid step below the edge"
fails = ["ties"]
edits = [{ op = "move", layers = ["6/0"], window = [3.51, -0.09, 3.69, 0.09], by = [0.0, -0.005] }]

[[case]]
name = "strap_break"
base = "FA_MIRROR"
about = "FA_MIRROR's VSS strap broken by one grid step at VDD's height"
fails = ["strap"]
edits = [
  { op = "delete", layers = ["10/0"], window = [7.09, 0.15, 7.31, 7.41] },
  { op = "add", layer = "10/0", box = [7.1, 0.155, 7.3, 3.78] },
  { op = "add", layer = "10/0", box = [7.1, 3.785, 7.3, 7.405] },
]

[[case]]
name = "keep_out_wide_metal1_at_limit"
base = "FA_MIRROR"
about = "a 0.35 um wide box on 8/0 0.110 um from the left edge"
fails = []
edits = [{ op = "add", layer = "8/0", box = [0.11, 3.0, 0.46, 4.7] }]

[[case]]
name = "keep_out_wide_metal1_past"
base = "FA_MIRROR"
about = "the same box one grid step nearer the left edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "8/0", box = [0.105, 3.0, 0.455, 4.7] }]

[[case]]
name = "keep_out_wide_metal2_at_limit"
base = "FA_MIRROR"
about = "a 0.40 um wide box on 10/0 0.120 um from the left edge"
fails = []
edits = [{ op = "add", layer = "10/0", box = [0.12, 3.0, 0.52, 4.7] }]

[[case]]
name = "keep_out_wide_metal2_past"
base = "FA_MIRROR"
about = "the same box one grid step nearer the left edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "10/0", box = [0.115, 3.0, 0.515, 4.7] }]

[[case]]
name = "keep_out_wide_metal5_at_limit"
base = "FA_MIRROR"
about = "a 0.40 um wide box on 67/0 0.120 um from the left edge"
fails = []
edits = [{ op = "add", layer = "67/0", box = [0.12, 3.0, 0.52, 4.7] }]

[[case]]
name = "keep_out_wide_metal5_past"
base = "FA_MIRROR"
about = "the same box one grid step nearer the left edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "67/0", box = [0.115, 3.0, 0.515, 4.7] }]

[[case]]
name = "keep_out_topvia1_at_limit"
base = "FA_MIRROR"
about = "a 0.42 um wide box on 125/0 0.210 um from the left edge"
fails = []
edits = [{ op = "add", layer = "125/0", box = [0.21, 3.0, 0.63, 4.7] }]

[[case]]
name = "keep_out_topvia1_past"
base = "FA_MIRROR"
about = "the same box one grid step nearer the left edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "125/0", box = [0.205, 3.0, 0.625, 4.7] }]

[[case]]
name = "keep_out_topmetal1_at_limit"
base = "FA_MIRROR"
about = "a 1.64 um wide box on 126/0 0.820 um from the left edge"
fails = []
edits = [{ op = "add", layer = "126/0", box = [0.82, 3.0, 2.46, 4.7] }]

[[case]]
name = "keep_out_topmetal1_past"
base = "FA_MIRROR"
about = "the same box one grid step nearer the left edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "126/0", box = [0.815, 3.0, 2.455, 4.7] }]

[[case]]
name = "keep_out_topvia2_at_limit"
base = "FA_MIRROR"
about = "a 0.90 um wide box on 133/0 0.530 um from the left edge"
fails = []
edits = [{ op = "add", layer = "133/0", box = [0.53, 3.0, 1.43, 4.7] }]

[[case]]
name = "keep_out_topvia2_past"
base = "FA_MIRROR"
about = "the same box one grid step nearer the left edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "133/0", box = [0.525, 3.0, 1.425, 4.7] }]

[[case]]
name = "keep_out_topmetal2_at_limit"
base = "FA_MIRROR"
about = "a 1.64 um wide box on 134/0 1.000 um from the left edge"
fails = []
edits = [{ op = "add", layer = "134/0", box = [1.0, 3.0, 2.64, 4.7] }]

[[case]]
name = "keep_out_topmetal2_past"
base = "FA_MIRROR"
about = "the same box one grid step nearer the left edge"
fails = ["keep_out"]
edits = [{ op = "add", layer = "134/0", box = [0.995, 3.0, 2.635, 4.7] }]

# inputs that the deck must refuse with status 2, naming what is wrong

[[input]]
name = "template_missing"
base = "FA_MIRROR"
about = "no template file"
template = "missing"
says = "no template file"

[[input]]
name = "template_without_pitch"
base = "FA_MIRROR"
about = "the template without its pitch"
template = { drop = "pitch = 0.48" }
says = "the key pitch is missing"

[[input]]
name = "template_without_rail_width"
base = "FA_MIRROR"
about = "the template without the rails' width"
template = { drop = "width = 0.44" }
says = "the key rails.width is missing"

[[input]]
name = "template_value_with_unit"
base = "FA_MIRROR"
about = "a length written with its unit"
template = { replace = ["pitch = 0.48", "pitch = 0.48 um"] }
says = "does not parse"

[[input]]
name = "template_unclosed_table"
base = "FA_MIRROR"
about = "a table header without its bracket"
template = { replace = ["[rails]", "[rails"] }
says = "does not parse"

[[input]]
name = "template_key_twice"
base = "FA_MIRROR"
about = "a key given twice"
template = { replace = ["pitch = 0.48", "pitch = 0.48\npitch = 0.48"] }
says = "given twice"

[[input]]
name = "template_length_as_string"
base = "FA_MIRROR"
about = "a track given as a string"
template = { replace = ["tA = 0.96", "tA = \"0.96\""] }
says = "metal2.tA must be a length"

[[input]]
name = "template_off_grid"
base = "FA_MIRROR"
about = "a track between two grid points"
template = { replace = ["tA = 0.96", "tA = 0.962"] }
says = "metal2.tA = 0.962 um is off the 5 nm grid"

[[input]]
name = "template_cell_in_no_family"
base = "FA_MIRROR"
about = "no port plan names the cell"
template = { replace = ["cells = [\"FA_MIRROR\", \"FA_AMA2\"]", "cells = [\"FA_AMA2\"]"] }
says = "no family under [ports] names the cell FA_MIRROR"

[[input]]
name = "template_unpaired_track"
base = "FA_MIRROR"
about = "a top track without its bottom partner"
template = { replace = ["bottom = { tA = \"A\", tC = \"X\", tS = \"S\" }", "bottom = { tA = \"A\", tC = \"X\" }"] }
says = "use different tracks"

[[input]]
name = "template_track_on_wrong_edge"
base = "FA_MIRROR"
about = "a Metal2 track on a side edge"
template = { replace = ["left = { yC = \"CO\" }", "left = { tC = \"CO\" }"] }
says = "ports.ripple_carry.left.tC is no track of that edge"

[[input]]
name = "template_port_not_a_name"
base = "FA_MIRROR"
about = "a port that is not a name"
template = { replace = ["right = { yC = \"CI\" }", "right = { yC = \"C I\" }"] }
says = "must be a port name"

[[input]]
name = "cdl_missing"
base = "FA_MIRROR"
about = "no CDL file"
cdl = "missing"
says = "no file"

[[input]]
name = "cdl_without_subcircuit"
base = "FA_MIRROR"
about = "a CDL without the cell's subcircuit"
cdl = { replace = [".SUBCKT FA_MIRROR", ".SUBCKT FA_OTHER"] }
says = "holds 0 subcircuits named FA_MIRROR"

[[input]]
name = "kit_rules_missing"
base = "FA_MIRROR"
about = "no file of the kit's rule values"
kit_rules = "missing"
says = "no file"

[[input]]
name = "kit_rules_without_space"
base = "FA_MIRROR"
about = "the kit's rule values without Mn_b"
kit_rules = { replace = ["\"Mn_b\"", "\"Mn_x\""] }
says = "gives no rule value Mn_b"

[[input]]
name = "kit_rules_garbled"
base = "FA_MIRROR"
about = "the kit's rule file is not JSON"
kit_rules = { replace = ["\"drc_rules\"", "drc_rules"] }
says = "does not read as the kit's rule values"

[[input]]
name = "gds_missing"
base = "FA_MIRROR"
about = "no layout file"
gds = "missing"
says = "no file"

[[input]]
name = "gds_garbled"
base = "FA_MIRROR"
about = "a layout file of plain text"
gds = "garbled"
says = "does not read as a layout"

[[input]]
name = "cell_absent"
base = "PP_AND_FA"
about = "a cell of a family that the layout does not hold"
cell = "FA_MIRROR"
says = "holds no cell FA_MIRROR"

[[input]]
name = "kit_rules_without_grid"
base = "FA_MIRROR"
about = "the kit's rule values without the manufacturing grid"
kit_rules = { replace = ["\"grid\"", "\"grid_x\""] }
says = "gives no rule value grid"

[[input]]
name = "kit_rules_without_wide_space"
base = "FA_MIRROR"
about = "the kit's rule values without the wide Metal1 space"
kit_rules = { replace = ["\"M1_e\"", "\"M1_x\""] }
says = "gives no rule value M1_e"

[[input]]
name = "kit_rules_grid_off_nanometre"
base = "FA_MIRROR"
about = "a grid that is no whole number of nanometres"
kit_rules = { replace = ["\"grid\": 0.005", "\"grid\": 0.0055"] }
says = "no whole number of nanometres"

# Cases of decks/array.drc. tests/cases/deck_cases.py makes each from the drawn layout of its
# base with the edits given, in um, and the case passes when exactly the rules in `fails` fail.
# An edit with `cell` changes that slice in every place of the array.

[[case]]
name = "arr_fa_mirror"
base = "ARR4X4_FA_MIRROR"
about = "ARR4X4_FA_MIRROR as drawn"
fails = []
edits = []

[[case]]
name = "arr_pp_and_fa"
base = "ARR4X4_PP_AND_FA"
about = "ARR4X4_PP_AND_FA as drawn"
fails = []
edits = []

[[case]]
name = "slice_right"
base = "ARR4X4_FA_MIRROR"
about = "the slice at row 1, column 1 one grid step right"
fails = ["grid", "tiling", "rails", "nwell", "inner_pins", "array_pins"]
edits = [{ op = "move_instance", of = "FA_MIRROR", row = 1, column = 1, by = [0.005, 0.0] }]

[[case]]
name = "slice_left"
base = "ARR4X4_FA_MIRROR"
about = "the slice at row 1, column 1 one grid step left"
fails = ["grid", "tiling", "rails", "nwell", "inner_pins", "array_pins"]
edits = [{ op = "move_instance", of = "FA_MIRROR", row = 1, column = 1, by = [-0.005, 0.0] }]

[[case]]
name = "slice_up"
base = "ARR4X4_FA_MIRROR"
about = "the slice at row 1, column 1 one grid step up"
fails = ["grid", "tiling", "rails", "nwell", "inner_pins", "array_pins"]
edits = [{ op = "move_instance", of = "FA_MIRROR", row = 1, column = 1, by = [0.0, 0.005] }]

[[case]]
name = "slice_down"
base = "ARR4X4_FA_MIRROR"
about = "the slice at row 1, column 1 one grid step down"
fails = ["grid", "tiling", "rails", "nwell", "inner_pins", "array_pins"]
edits = [{ op = "move_instance", of = "FA_MIRROR", row = 1, column = 1, by = [0.0, -0.005] }]

[[case]]
name = "corner_slice_left"
base = "ARR4X4_FA_MIRROR"
about = "the slice at row 0, column 0 one grid step left, past the array's outline"
fails = ["grid", "tiling", "rails", "nwell", "ties", "crossing", "inner_pins", "array_pins"]
edits = [{ op = "move_instance", of = "FA_MIRROR", row = 0, column = 0, by = [-0.005, 0.0] }]

[[case]]
name = "endcap_right"
base = "ARR4X4_FA_MIRROR"
about = "the end cap of row 2 one grid step right, past the array's outline"
fails = ["grid", "tiling", "rails", "nwell", "crossing", "inner_pins", "array_pins"]
edits = [{ op = "move_instance", of = "ENDCAP_FA", row = 2, column = 0, by = [0.005, 0.0] }]

[[case]]
name = "pp_slice_right"
base = "ARR4X4_PP_AND_FA"
about = "the partial-product slice at row 2, column 2 one grid step right"
fails = ["grid", "tiling", "rails", "nwell", "inner_pins", "array_pins"]
edits = [{ op = "move_instance", of = "PP_AND_FA", row = 2, column = 2, by = [0.005, 0.0] }]

[[case]]
name = "rail_drawn_short"
base = "ARR4X4_FA_MIRROR"
about = "every slice's VDD rail one grid step short of its right edge, pins unchanged"
fails = ["rails", "array_pins"]
edits = [{ op = "stretch", layers = ["8/0"], window = [7.67, 3.55, 7.69, 4.01], by = [-0.005, 0.0], cell = "FA_MIRROR" }]

[[case]]
name = "rail_drawn_narrow"
base = "ARR4X4_FA_MIRROR"
about = "every slice's VDD rail one grid step narrower, pins unchanged"
fails = ["rails", "array_pins"]
edits = [{ op = "stretch", layers = ["8/0"], window = [-0.01, 3.995, 7.69, 4.005], by = [0.0, -0.005], cell = "FA_MIRROR" }]

[[case]]
name = "nwell_short"
base = "ARR4X4_FA_MIRROR"
about = "every slice's NWell one grid step short of its right edge"
fails = ["nwell"]
edits = [{ op = "stretch", layers = ["31/0"], window = [7.67, 1.69, 7.69, 5.87], by = [-0.005, 0.0], cell = "FA_MIRROR" }]

[[case]]
name = "pin_top_moved"
base = "ARR4X4_FA_MIRROR"
about = "every slice's top A pin one grid step right, its bottom A pin in place"
fails = ["inner_pins", "array_pins"]
edits = [{ op = "move", layers = ["10/2", "10/25"], window = [0.85, 7.07, 1.07, 7.57], by = [0.005, 0.0], cell = "FA_MIRROR" }]

[[case]]
name = "pin_side_moved"
base = "ARR4X4_FA_MIRROR"
about = "every slice's CI pin one grid step up, its CO pin in place"
fails = ["inner_pins"]
edits = [{ op = "move", layers = ["30/2", "30/25"], window = [7.19, 2.41, 7.69, 2.63], by = [0.0, 0.005], cell = "FA_MIRROR" }]

[[case]]
name = "pp_pin_b_moved"
base = "ARR4X4_PP_AND_FA"
about = "every partial-product slice's right B pin one grid step down"
fails = ["inner_pins"]
edits = [{ op = "move", layers = ["30/2", "30/25"], window = [7.19, 1.15, 7.69, 1.37], by = [0.0, -0.005], cell = "PP_AND_FA" }]

[[case]]
name = "slice_without_outline"
base = "ARR4X4_FA_MIRROR"
about = "the slice cell without its prBoundary"
fails = ["grid", "tiling", "inner_pins", "array_pins"]
edits = [{ op = "delete", layers = ["189/4"], window = [-0.01, -0.01, 7.69, 7.57], cell = "FA_MIRROR" }]

[[case]]
name = "array_pin_inset"
base = "ARR4X4_FA_MIRROR"
about = "the array's A0 pin at the top one grid step below the outline"
fails = ["array_pins"]
edits = [{ op = "move", layers = ["10/2", "10/25"], window = [0.85, 29.75, 1.07, 30.25], by = [0.0, -0.005] }]

[[case]]
name = "array_pin_missing"
base = "ARR4X4_FA_MIRROR"
about = "the array's CO0 pin deleted with its label"
fails = ["array_pins"]
edits = [{ op = "delete", layers = ["30/2", "30/25"], window = [-0.01, 25.09, 0.49, 25.31] }]

[[case]]
name = "array_pin_unlabelled"
base = "ARR4X4_FA_MIRROR"
about = "the array's CO0 pin without its label"
fails = ["array_pins"]
edits = [{ op = "delete", layers = ["30/25"], window = [-0.01, 25.09, 0.49, 25.31] }]

[[case]]
name = "array_pin_inner"
base = "ARR4X4_FA_MIRROR"
about = "an array pin inside the outline"
fails = ["array_pins"]
edits = [
  { op = "add", layer = "10/2", box = [5.0, 15.0, 5.2, 15.48] },
  { op = "add", layer = "10/25", text = "A0", at = [5.1, 15.2] },
]

[[case]]
name = "array_label_stray"
base = "ARR4X4_FA_MIRROR"
about = "an array label on no array pin"
fails = ["array_pins"]
edits = [{ op = "add", layer = "10/25", text = "A0", at = [5.1, 15.2] }]

[[case]]
name = "array_outline_narrow"
base = "ARR4X4_FA_MIRROR"
about = "the array's prBoundary one grid step narrower"
fails = ["outline", "tiling", "crossing", "inner_pins", "array_pins"]
edits = [{ op = "stretch", layers = ["189/4"], window = [31.19, -0.01, 31.21, 30.25], by = [-0.005, 0.0] }]

[[case]]
name = "array_outline_tall"
base = "ARR4X4_FA_MIRROR"
about = "the array's prBoundary one grid step higher"
fails = ["outline", "tiling", "inner_pins", "array_pins"]
edits = [{ op = "stretch", layers = ["189/4"], window = [-0.01, 30.235, 31.21, 30.245], by = [0.0, 0.005] }]
[[case]]
name = "rows_grouped"
base = "ARR4X4_FA_MIRROR"
about = "the slices and end caps of each row placed in a row cell with its own prBoundary"
fails = []
edits = [{ op = "group_rows" }]

[[case]]
name = "rows_grouped_pin_side_moved"
base = "ARR4X4_FA_MIRROR"
about = "every slice's CI pin one grid step up, the array grouped into row cells"
fails = ["inner_pins"]
edits = [
  { op = "move", layers = ["30/2", "30/25"], window = [7.19, 2.41, 7.69, 2.63], by = [0.0, 0.005], cell = "FA_MIRROR" },
  { op = "group_rows" },
]

[[case]]
name = "rail_pin_split"
base = "ARR4X4_FA_MIRROR"
about = "every slice's top VSS pin drawn as two boxes that meet, which its neighbour above meets as one"
fails = []
edits = [
  { op = "delete", layers = ["8/2"], window = [-0.01, 7.33, 7.69, 7.79], cell = "FA_MIRROR" },
  { op = "add", layer = "8/2", box = [0.0, 7.34, 3.0, 7.78], cell = "FA_MIRROR" },
  { op = "add", layer = "8/2", box = [3.0, 7.34, 7.68, 7.78], cell = "FA_MIRROR" },
]

[[case]]
name = "pin_narrow"
base = "ARR4X4_FA_MIRROR"
about = "every slice's top A pin one grid step narrower"
fails = ["inner_pins", "array_pins"]
edits = [{ op = "stretch", layers = ["10/2"], window = [0.85, 7.07, 0.87, 7.57], by = [0.005, 0.0], cell = "FA_MIRROR" }]

[[case]]
name = "pin_other_layer"
base = "ARR4X4_FA_MIRROR"
about = "every slice's top A pin on Metal3's pin purpose instead of Metal2's"
fails = ["inner_pins", "array_pins"]
edits = [
  { op = "delete", layers = ["10/2"], window = [0.85, 7.07, 1.07, 7.57], cell = "FA_MIRROR" },
  { op = "add", layer = "30/2", box = [0.86, 7.08, 1.06, 7.56], cell = "FA_MIRROR" },
]

[[case]]
name = "nwell_narrow"
base = "ARR4X4_FA_MIRROR"
about = "every slice's NWell band one grid step lower at its top edge"
fails = ["nwell"]
edits = [{ op = "stretch", layers = ["31/0"], window = [-0.01, 5.855, 7.69, 5.865], by = [0.0, -0.005], cell = "FA_MIRROR" }]

[[case]]
name = "tie_short"
base = "ARR4X4_FA_MIRROR"
about = "every slice's bottom substrate tie one grid step short of its right edge"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["1/0"], window = [7.67, -0.16, 7.69, 0.16], by = [-0.005, 0.0], cell = "FA_MIRROR" }]

[[case]]
name = "tie_psd_narrow"
base = "ARR4X4_FA_MIRROR"
about = "every slice's bottom tie pSD one grid step lower at its top edge"
fails = ["ties"]
edits = [{ op = "stretch", layers = ["14/0"], window = [-0.08, 0.175, 7.76, 0.185], by = [0.0, -0.005], cell = "FA_MIRROR" }]

[[case]]
name = "endcap_without_tie"
base = "ARR4X4_FA_MIRROR"
about = "the end cap without its substrate ties' Activ"
fails = ["ties"]
edits = [{ op = "delete", layers = ["1/0"], window = [-0.01, -0.16, 0.49, 7.72], cell = "ENDCAP_FA" }]

[[case]]
name = "endcap_nwell_past"
base = "ARR4X4_FA_MIRROR"
about = "the end cap's NWell one grid step past the array's right edge"
fails = ["crossing"]
edits = [{ op = "stretch", layers = ["31/0"], window = [0.47, 1.69, 0.49, 5.87], by = [0.005, 0.0], cell = "ENDCAP_FA" }]

[[case]]
name = "endcap_strap_past"
base = "ARR4X4_FA_MIRROR"
about = "the end cap's VDD strap one grid step past its top edge, and the array's"
fails = ["crossing"]
edits = [{ op = "stretch", layers = ["10/0"], window = [0.13, 7.555, 0.35, 7.565], by = [0.0, 0.005], cell = "ENDCAP_FA" }]

[[case]]
name = "array_pin_wide"
base = "ARR4X4_FA_MIRROR"
about = "the array's A0 pin at the top one grid step wider than the slice pin under it"
fails = ["array_pins"]
edits = [{ op = "stretch", layers = ["10/2"], window = [1.05, 29.75, 1.07, 30.25], by = [0.005, 0.0] }]

[[case]]
name = "array_pin_without_metal"
base = "ARR4X4_FA_MIRROR"
about = "a labelled array pin on the top edge with no metal and no slice pin under it"
fails = ["array_pins"]
edits = [
  { op = "add", layer = "10/2", box = [2.0, 29.76, 2.2, 30.24] },
  { op = "add", layer = "10/25", text = "Z", at = [2.1, 30.0] },
]

[[case]]
name = "array_outline_wide"
base = "ARR4X4_FA_MIRROR"
about = "the array's prBoundary one grid step wider"
fails = ["outline", "tiling", "rails", "nwell", "ties", "inner_pins", "array_pins"]
edits = [{ op = "stretch", layers = ["189/4"], window = [31.19, -0.01, 31.21, 30.25], by = [0.005, 0.0] }]

[[case]]
name = "array_outline_short"
base = "ARR4X4_FA_MIRROR"
about = "the array's prBoundary one grid step lower"
fails = ["outline", "tiling", "crossing", "inner_pins", "array_pins"]
edits = [{ op = "stretch", layers = ["189/4"], window = [-0.01, 30.235, 31.21, 30.245], by = [0.0, -0.005] }]

# inputs that the deck must refuse with status 2, naming what is wrong

[[input]]
name = "template_missing"
base = "ARR4X4_FA_MIRROR"
about = "no template file"
template = "missing"
says = "no template file"

[[input]]
name = "template_without_rail_width"
base = "ARR4X4_FA_MIRROR"
about = "the template without the rails' width"
template = { drop = "width = 0.44" }
says = "the key rails.width is missing"

[[input]]
name = "template_without_nwell_reach"
base = "ARR4X4_FA_MIRROR"
about = "the template without the NWell band's reach"
template = { drop = "nwell_reach" }
says = "the key wells.nwell_reach is missing"

[[input]]
name = "template_garbled"
base = "ARR4X4_FA_MIRROR"
about = "a template line that is no key and value"
template = { replace = ["row_height = 3.78", "row_height 3.78"] }
says = "does not parse"

[[input]]
name = "gds_missing"
base = "ARR4X4_FA_MIRROR"
about = "no layout file"
gds = "missing"
says = "no file"

[[input]]
name = "gds_garbled"
base = "ARR4X4_FA_MIRROR"
about = "a layout file of plain text"
gds = "garbled"
says = "does not read as a layout"

[[input]]
name = "cell_absent"
base = "ARR4X4_FA_MIRROR"
about = "a cell that the layout does not hold"
cell = "ARR4X4_ABSENT"
says = "holds no cell ARR4X4_ABSENT"

[[input]]
name = "no_slice"
base = "FA_MIRROR"
about = "a slice given as an array"
says = "places no slice"

[[input]]
name = "kit_rules_missing"
base = "ARR4X4_FA_MIRROR"
about = "no file of the kit's rule values"
kit_rules = "missing"
says = "no file"

[[input]]
name = "kit_rules_without_grid"
base = "ARR4X4_FA_MIRROR"
about = "the kit's rule values without the manufacturing grid"
kit_rules = { replace = ["\"grid\"", "\"grid_x\""] }
says = "gives no rule value grid"

[[input]]
name = "template_off_a_coarser_grid"
base = "ARR4X4_FA_MIRROR"
about = "the kit's grid set to 40 nm, which the template's row height of 3.78 um is off"
kit_rules = { replace = ["\"grid\": 0.005", "\"grid\": 0.04"] }
says = "row_height = 3.78 um is off the 40 nm grid"

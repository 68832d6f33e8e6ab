# An array of slices must be slices abutted on the template's grid, with continuous rails, wells and
# substrate ties and every pin met across each inner edge. Run as
#   klayout -b -r array.drc -rd input=ARRAY.gds -rd cell=ARRAY [-rd template=spec/template.toml]
#     [-rd kit_rules=sg13g2_tech_default.json] [-rd report=FILE.lyrdb]
# The slices are the cells with a prBoundary placed under the top cell that place no such cell
# themselves, so rows or blocks grouped into cells of their own are looked through. Each rule prints
# one line, "array CELL RULE: PASS (0)" or "FAIL (n)", and is one category of the report. Exit status
# 0 when every rule passes, 3 on a violation, 2 when the deck cannot run.

here = File.dirname(File.expand_path(__FILE__))
load File.join(here, "rules.rb")
load File.join(here, "template.rb")
DeckRules.deck = "array"

def stop(message)
  DeckRules.stop(message)
end

report_path = $report.to_s
DeckRules.clear(report_path)

# inputs
template_path = $template.to_s.empty? ? File.join(here, "..", "spec", "template.toml") : $template.to_s
stop("no input: pass -rd input=ARRAY.gds") if $input.to_s.empty?
stop("no cell: pass -rd cell=ARRAY") if $cell.to_s.empty?
grid = DeckRules.kit_rules(DeckRules.kit_rules_path($kit_rules), []).fetch("grid")
begin
  template = SliceTemplate.read(template_path, grid)
rescue SliceTemplate::Error => error
  stop(error.message)
end
pitch = template.pitch
height = template.height
middle = template.middle
rail = template.rail_width / 2
reach = template.length("wells.nwell_reach")
tie = template.length("taps.ptap_height") / 2
tie_psd = template.length("taps.ptap_psd_height") / 2
overhang = template.length("taps.ptap_psd_overhang")

layout = DeckRules.layout($input, $cell)
source($input, $cell)
flat
top = layout.cell($cell)
boundary_index = layout.find_layer(189, 4)

# pin purpose layers
pin_layers = layout.layer_indexes.select { |index| layout.get_info(index).datatype == 2 }

# the prBoundary shapes of a cell itself, each a box or nil
def outlines(cell, boundary_index)
  return [] unless boundary_index
  found = []
  cell.shapes(boundary_index).each { |shape| found << (shape.is_box? ? shape.box : nil) }
  found
end

# whether a cell places a cell with a prBoundary, at any depth
def groups?(cell, boundary_index, known)
  return known[cell.cell_index] if known.key?(cell.cell_index)
  known[cell.cell_index] = false
  found = false
  cell.each_inst do |instance|
    child = instance.cell
    found ||= !outlines(child, boundary_index).empty? || groups?(child, boundary_index, known)
  end
  known[cell.cell_index] = found
end

# every placed slice: its cell, its transformation, its placed outline, its pins as
# [layer index, placed box], and what keeps it from being judged
Placed = Struct.new(:cell, :trans, :outline, :pins, :problem)

def place(cell, trans, boundary_index, pin_layers, layout, known, placed)
  cell.each_inst do |instance|
    child = instance.cell
    instance.cell_inst.each_cplx_trans do |inner|
      whole = trans * inner
      if groups?(child, boundary_index, known)
        place(child, whole, boundary_index, pin_layers, layout, known, placed)
        next
      end
      boxes = outlines(child, boundary_index)
      problem = nil
      if boxes.size != 1 || boxes.first.nil?
        problem = "#{child.name} has #{boxes.size == 1 ? 'a prBoundary that is no box' : "#{boxes.size} prBoundary shapes"}, not one box"
      elsif !whole.is_ortho? || whole.is_mag?
        problem = "#{child.name} is placed turned by #{whole.angle} degrees or magnified"
      end
      simple = whole.s_trans
      pins = []
      pin_layers.each do |index|
        iterator = child.begin_shapes_rec(index)
        iterator.shape_flags = RBA::Shapes::SAll - RBA::Shapes::STexts
        iterator.each do |piece|
          shape = piece.shape
          if shape.is_box?
            pins << [index, shape.box.transformed(piece.trans).transformed(simple)]
          else
            problem ||= "#{child.name} has a pin shape on #{layout.get_info(index)} that is no box"
          end
        end
      end
      placed << Placed.new(child.name, simple, problem ? nil : boxes.first.transformed(simple), pins, problem)
    end
  end
end

placed = []
place(top, RBA::ICplxTrans::new, boundary_index, pin_layers, layout, {}, placed)
placed.empty? && stop("#{$cell} places no slice")
usable = placed.select(&:outline)

# the array's frame: its own outline, or where that is not one box, the extent of its slices
own = outlines(top, boundary_index)
frame = own.size == 1 && own.first ? own.first : usable.inject(RBA::Box::new) { |extent, slice| extent + slice.outline }
frame.empty? && stop("#{$cell} has no outline and no slice with one")
rows = frame.height / height
vss_lines = (0..rows).collect { |row| frame.bottom + row * height }
vdd_lines = (0...rows).collect { |row| frame.bottom + row * height + middle }

def where(slice)
  "#{slice.cell} at (#{DeckRules.um(slice.trans.disp.x)}, #{DeckRules.um(slice.trans.disp.y)}) um"
end

# a pin's footprints on the sides of an outline: [side, the line's coordinate, lo, hi] where the pin
# box reaches or crosses the side and covers a part of it of positive length
def footprints(outline, box)
  found = []
  [["left", outline.left], ["right", outline.right]].each do |side, x|
    lo, hi = [box.bottom, outline.bottom].max, [box.top, outline.top].min
    found << [side, x, lo, hi] if box.left <= x && x <= box.right && lo < hi
  end
  [["bottom", outline.bottom], ["top", outline.top]].each do |side, y|
    lo, hi = [box.left, outline.left].max, [box.right, outline.right].min
    found << [side, y, lo, hi] if box.bottom <= y && y <= box.top && lo < hi
  end
  found
end

# a stretch of an edge line as a box one database unit thick, so that spans along one line are regions
def on_line(side, line, lo, hi)
  %w[left right].include?(side) ? RBA::Box::new(line, lo, line + 1, hi) : RBA::Box::new(lo, line, hi, line + 1)
end

# pins of slices that reach the array's outline
on_frame = { "left" => frame.left, "right" => frame.right, "bottom" => frame.bottom, "top" => frame.top }
outer = []
usable.each do |slice|
  slice.pins.each do |index, box|
    touches = footprints(slice.outline, box).any? { |side, line, _, _| on_frame[side] == line }
    outer << [slice, index, box] if touches
  end
end

results = {}
descriptions = {
  "outline" => "prBoundary of the array is one box at the origin, whole pitches wide and whole slices high",
  "grid" => "every slice has one outline and stands unturned on the pitch and row grid",
  "tiling" => "the slices' outlines cover the array's outline without a gap or an overlap",
  "rails" => "each VSS and VDD rail is one Metal1 band across the whole array",
  "nwell" => "NWell is one band along each row, across the whole array",
  "ties" => "each substrate tie is one band of Activ in pSD along each VSS line, across the whole array",
  "crossing" => "nothing but the rails and the substrate ties reaches past the array's outline",
  "inner_pins" => "on every edge between slices, the pins of each layer cover the same spans on both sides",
  "array_pins" => "the array's pins lie on its outline, labelled, over drawn metal, each exactly the slice pins under it",
}

DeckRules.run(results, "outline") do |found|
  good = own.size == 1 && own.first && own.first.left == 0 && own.first.bottom == 0 && own.first.width > 0 &&
         own.first.width % pitch == 0 && own.first.height % height == 0
  good || found << ["prBoundary must be one box at the origin, a whole number of #{DeckRules.um(pitch)} um pitches " \
                    "wide and of #{DeckRules.um(height)} um slices high", own.compact.empty? ? frame : DeckRules.region_of(own.compact)]
end

DeckRules.run(results, "grid") do |found|
  placed.each do |slice|
    if slice.problem
      found << ["#{where(slice)}: #{slice.problem}", nil]
      next
    end
    box = slice.outline
    # rows stay horizontal, so a slice may be mirrored or turned by 180 degrees but never by 90
    found << ["#{where(slice)} is turned by 90 degrees", box] if slice.trans.rot.odd?
    if (box.left - frame.left) % pitch != 0 || (box.bottom - frame.bottom) % height != 0
      found << ["#{where(slice)} is off the #{DeckRules.um(pitch)} um pitch or the #{DeckRules.um(height)} um row grid", box]
    end
    found << ["#{where(slice)} is #{DeckRules.um(box.height)} um high, not one slice", box] if box.height != height
    found << ["#{where(slice)} is not a whole number of pitches wide", box] if box.width % pitch != 0
  end
end

DeckRules.run(results, "tiling") do |found|
  boxes = usable.collect(&:outline)
  union = DeckRules.region_of(boxes)
  gap = RBA::Region::new(frame) - union
  gap.is_empty? || found << ["the slices leave a gap in the array's outline", gap]
  past = union - RBA::Region::new(frame)
  past.is_empty? || found << ["slices reach past the array's outline", past]
  boxes.each_with_index do |one, number|
    boxes[(number + 1)..].each do |other|
      overlap = one & other
      overlap.empty? || overlap.width == 0 || overlap.height == 0 || found << ["two slices overlap", overlap]
    end
  end
end

# a band across the whole array on a line, less what the layer covers
def band_gap(frame, y, half, region)
  RBA::Region::new(RBA::Box::new(frame.left, y - half, frame.right, y + half)) - region
end

DeckRules.run(results, "rails") do |found|
  metal1 = polygons(8, 0).data.merged
  vss_lines.collect { |y| ["VSS", y] }.concat(vdd_lines.collect { |y| ["VDD", y] }).each do |name, y|
    gap = band_gap(frame, y, rail, metal1)
    gap.is_empty? || found << ["the #{name} rail at y = #{DeckRules.um(y)} um is not one band across the array", gap]
  end
end

DeckRules.run(results, "nwell") do |found|
  nwell = polygons(31, 0).data.merged
  vdd_lines.each do |y|
    gap = band_gap(frame, y, reach, nwell)
    gap.is_empty? || found << ["NWell of the row at y = #{DeckRules.um(y)} um is not one band across the array", gap]
  end
end

DeckRules.run(results, "ties") do |found|
  activ = polygons(1, 0).data.merged
  psd = polygons(14, 0).data.merged
  vss_lines.each do |y|
    gap = band_gap(frame, y, tie, activ)
    gap.is_empty? || found << ["the substrate tie's Activ at y = #{DeckRules.um(y)} um is not one band across the array", gap]
    gap = RBA::Region::new(RBA::Box::new(frame.left - overhang, y - tie_psd, frame.right + overhang, y + tie_psd)) - psd
    gap.is_empty? || found << ["the substrate tie's pSD at y = #{DeckRules.um(y)} um is not one band across the array with its overhang", gap]
  end
end

DeckRules.run(results, "crossing") do |found|
  outside = RBA::Region::new(frame)
  bands = lambda do |half, ends|
    vss_lines.inject(RBA::Region::new) do |all, y|
      all + RBA::Region::new(RBA::Box::new(frame.left - ends, y - half, frame.right + ends, y + half))
    end
  end
  allowed = { [8, 0] => bands.call(rail, 0), [8, 2] => bands.call(rail, 0), [1, 0] => bands.call(tie, 0),
              [6, 0] => bands.call(tie, 0), [14, 0] => bands.call(tie_psd, overhang) }
  layout.layer_indexes.each do |index|
    info = layout.get_info(index)
    next if [info.layer, info.datatype] == [189, 4]
    past = DeckRules.shapes_of(layout, $cell, index) - outside
    past -= allowed.fetch([info.layer, info.datatype], RBA::Region::new)
    past.is_empty? || found << ["#{info.layer}/#{info.datatype} reaches past the array's outline", past]
  end
end

DeckRules.run(results, "inner_pins") do |found|
  [%w[right left], %w[top bottom]].each do |low_side, high_side|
    # the edges between slices, the edges that face no slice, and the pins on each side of them
    sides = { low_side => RBA::Region::new, high_side => RBA::Region::new }
    pins = Hash::new { |hash, key| hash[key] = RBA::Region::new }
    usable.each do |slice|
      o = slice.outline
      spans = { "left" => [o.left, o.bottom, o.top], "right" => [o.right, o.bottom, o.top],
                "bottom" => [o.bottom, o.left, o.right], "top" => [o.top, o.left, o.right] }
      [low_side, high_side].each { |side| sides[side].insert(on_line(side, *spans[side])) }
      slice.pins.each do |index, box|
        footprints(o, box).each do |side, line, lo, hi|
          pins[[side, index]].insert(on_line(side, line, lo, hi)) if sides.key?(side)
        end
      end
    end
    outline_lines = low_side == "right" ? [frame.left, frame.right].collect { |x| on_line("left", x, frame.bottom, frame.top) } :
                                          [frame.bottom, frame.top].collect { |y| on_line("bottom", y, frame.left, frame.right) }
    shared = sides[low_side] & sides[high_side]
    open = (sides[low_side] ^ sides[high_side]) - DeckRules.region_of(outline_lines)
    pins.keys.collect(&:last).uniq.each do |index|
      name = layout.get_info(index).to_s
      low, high = pins[[low_side, index]].merged, pins[[high_side, index]].merged
      ((low ^ high) & shared).each do |piece|
        found << ["#{name} pins on the two sides of an edge between slices cover different spans there", piece.bbox.enlarged(grid, grid)]
      end
      ((low + high) & open).merged.each do |piece|
        found << ["a #{name} pin on a slice's edge faces no slice and lies off the array's outline", piece.bbox.enlarged(grid, grid)]
      end
    end
  end
end

DeckRules.run(results, "array_pins") do |found|
  own_pins = []
  pin_layers.each do |index|
    top.shapes(index).each do |shape|
      next if shape.is_text?
      if shape.is_box?
        own_pins << [index, shape.box]
      else
        found << ["an array pin on #{layout.get_info(index)} is no box", shape.polygon.bbox]
      end
    end
  end
  texts = {}
  pin_layers.each do |index|
    info = layout.get_info(index)
    text_index = layout.find_layer(info.layer, 25)
    texts[index] = []
    top.shapes(text_index).each { |shape| texts[index] << shape.text if shape.is_text? } if text_index
  end
  own_pins.each do |index, box|
    info = layout.get_info(index)
    name = info.to_s
    outer_here = DeckRules.region_of(outer.select { |_, i, _| i == index }.collect(&:last))
    footprints(frame, box).any? || found << ["an array pin on #{name} does not lie on the array's outline", box]
    (RBA::Region::new(box) - RBA::Region::new(frame) - outer_here).is_empty? ||
      found << ["an array pin on #{name} reaches past the outline where no slice pin does", box]
    on = texts[index].select { |text| box.contains?(text.position) }
    on.size == 1 || found << ["an array pin on #{name} carries #{on.size} labels, not one", box]
    metal = layout.find_layer(info.layer, 0)
    bare = RBA::Region::new(box) - (metal ? DeckRules.shapes_of(layout, $cell, metal) : RBA::Region::new)
    bare.is_empty? || found << ["an array pin on #{name} is not over drawn metal of #{info.layer}/0", bare]
    under = DeckRules.region_of(usable.flat_map { |slice| slice.pins.select { |i, pin| i == index && !(pin & box).empty? && (pin & box).area > 0 }.collect(&:last) })
    (under ^ RBA::Region::new(box)).is_empty? ||
      found << ["an array pin on #{name} is not exactly the slice pins under it", RBA::Region::new(box) + under]
  end
  texts.each do |index, list|
    list.each do |text|
      next if own_pins.any? { |pin_index, box| pin_index == index && box.contains?(text.position) }
      found << ["the array's label #{text.string} lies on no array pin", RBA::Box::new(text.position, text.position).enlarged(grid, grid)]
    end
  end
  outer.each do |slice, index, box|
    covered = own_pins.any? { |pin_index, pin_box| pin_index == index && pin_box.contains?(box.p1) && pin_box.contains?(box.p2) }
    covered || found << ["a #{layout.get_info(index)} pin of #{where(slice)} on the array's outline is under no array pin of its layer", box]
  end
end

DeckRules.finish(results, descriptions, report_path, $input, $cell, layout.dbu)

# An array of slices must be slices abutted on the template's grid, with continuous rails and wells and
# every pin met across each inner edge. Run as
#   klayout -b -r array.drc -rd input=ARRAY.gds -rd cell=ARRAY [-rd template=spec/template.toml]
#     [-rd report=FILE.lyrdb]
# The slices are the instances in the top cell, each with one prBoundary box in its own cell. Each rule
# prints one line, "array CELL RULE: PASS (0)" or "FAIL (n)", and is one category of the report. Exit
# status 0 when every rule passes, 3 on a violation, 2 when the deck cannot run.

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
begin
  template = SliceTemplate.read(template_path)
  pitch = template.pitch
  height = template.height
  middle = template.middle
  rail = template.rail_width / 2
  reach = template.length("wells.nwell_reach")
rescue SliceTemplate::Error => error
  stop(error.message)
end

layout = DeckRules.layout($input, $cell)
source($input, $cell)
flat
top = layout.cell($cell)
grid = SliceTemplate::GRID
boundary_index = DeckRules.index(layout, 189, 4)

# pin purpose layers, by their metal's layer number
pin_layers = layout.layer_indexes.select { |index| layout.get_info(index).datatype == 2 }

# the prBoundary boxes of a cell itself
def outlines(cell, boundary_index)
  return [] unless boundary_index
  found = []
  cell.shapes(boundary_index).each { |shape| found << (shape.is_box? ? shape.box : nil) }
  found
end

# the array's outline, or where it has none, the extent of its instances
own = outlines(top, boundary_index)
frame = own.size == 1 && own.first ? own.first : nil

# every placed slice: its cell, its transformation, its placed outline, and its pins as
# [layer index, placed box]
Placed = Struct.new(:cell, :trans, :outline, :pins, :problem)
placed = []
top.each_inst do |instance|
  cell = instance.cell
  boxes = outlines(cell, boundary_index)
  instance.cell_inst.each_cplx_trans do |trans|
    problem = nil
    if boxes.size != 1 || boxes.first.nil?
      problem = "#{cell.name} has #{boxes.size == 1 ? 'a prBoundary that is no box' : "#{boxes.size} prBoundary shapes"}, not one box"
    elsif !trans.is_ortho? || trans.is_mag?
      problem = "#{cell.name} is placed turned by #{trans.angle} degrees or magnified"
    end
    simple = trans.s_trans
    outline = problem ? nil : boxes.first.transformed(simple)
    pins = []
    pin_layers.each do |index|
      iterator = cell.begin_shapes_rec(index)
      iterator.shape_flags = RBA::Shapes::SAll - RBA::Shapes::STexts
      iterator.each do |piece|
        shape = piece.shape
        if shape.is_box?
          pins << [index, shape.box.transformed(piece.trans).transformed(simple)]
        else
          problem ||= "#{cell.name} has a pin shape on #{layout.get_info(index)} that is no box"
        end
      end
    end
    placed << Placed.new(cell.name, simple, outline, pins, problem)
  end
end
placed.empty? && stop("#{$cell} places no slice")
usable = placed.select(&:outline)
frame ||= usable.inject(RBA::Box::new) { |extent, slice| extent + slice.outline }
frame.empty? && stop("#{$cell} has no outline and no slice with one")

def where(slice)
  "#{slice.cell} at (#{DeckRules.um(slice.trans.disp.x)}, #{DeckRules.um(slice.trans.disp.y)}) um"
end

# a pin's footprint on one side of its slice's outline: [side, the line's coordinate, lo, hi], where the
# pin box reaches or crosses the side and covers a part of it of positive length
def footprints(outline, box)
  found = []
  vertical = [["left", outline.left], ["right", outline.right]]
  horizontal = [["bottom", outline.bottom], ["top", outline.top]]
  vertical.each do |side, x|
    lo, hi = [box.bottom, outline.bottom].max, [box.top, outline.top].min
    found << [side, x, lo, hi] if box.left <= x && x <= box.right && lo < hi
  end
  horizontal.each do |side, y|
    lo, hi = [box.left, outline.left].max, [box.right, outline.right].min
    found << [side, y, lo, hi] if box.bottom <= y && y <= box.top && lo < hi
  end
  found
end

OPPOSITE = { "left" => "right", "right" => "left", "bottom" => "top", "top" => "bottom" }.freeze

results = {}
descriptions = {
  "outline" => "prBoundary of the array is one box at the origin, whole pitches wide and whole slices high",
  "grid" => "every slice has one outline and stands unturned on the pitch and row grid",
  "tiling" => "the slices' outlines cover the array's outline without a gap or an overlap",
  "rails" => "each VSS and VDD rail is one Metal1 band across the whole array",
  "nwell" => "NWell is one band along each row, across the whole array",
  "inner_pins" => "every pin on an inner edge meets a pin of the same layer and span on the other side",
  "array_pins" => "the array's pins lie on its outline, labelled, over every slice pin on the outline",
}

DeckRules.run(results, "outline") do |found|
  good = own.size == 1 && own.first && own.first.left == 0 && own.first.bottom == 0 &&
         own.first.width % pitch == 0 && own.first.height % height == 0 && own.first.width > 0
  good || found << ["prBoundary must be one box at the origin, a whole number of #{DeckRules.um(pitch)} um pitches " \
                    "wide and of #{DeckRules.um(height)} um slices high", own.compact.empty? ? frame : DeckRules.region_of(own.compact)]
end

DeckRules.run(results, "grid") do |found|
  placed.each do |slice|
    if slice.problem
      found << [slice.problem, slice.outline]
      next
    end
    box = slice.outline
    # rows stay horizontal, so a slice may be mirrored or turned by 180 degrees but never by 90
    turned = slice.trans.rot % 2 == 1
    off = (box.left - frame.left) % pitch != 0 || (box.bottom - frame.bottom) % height != 0
    found << ["#{where(slice)} is turned by 90 degrees", box] if turned
    found << ["#{where(slice)} is off the #{DeckRules.um(pitch)} um pitch or the #{DeckRules.um(height)} um row grid", box] if off
    found << ["#{where(slice)} is #{DeckRules.um(box.height)} um high, not one slice", box] if box.height != height
    found << ["#{where(slice)} is not a whole number of pitches wide", box] if box.width % pitch != 0
  end
end

DeckRules.run(results, "tiling") do |found|
  outlines_all = usable.collect(&:outline)
  union = DeckRules.region_of(outlines_all)
  gap = RBA::Region::new(frame) - union
  gap.is_empty? || found << ["the slices leave a gap in the array's outline", gap]
  past = union - RBA::Region::new(frame)
  past.is_empty? || found << ["slices reach past the array's outline", past]
  outlines_all.each_with_index do |one, number|
    outlines_all[(number + 1)..].each do |other|
      overlap = one & other
      overlap.empty? || overlap.width == 0 || overlap.height == 0 || found << ["two slices overlap", overlap]
    end
  end
end

DeckRules.run(results, "rails") do |found|
  metal1 = polygons(8, 0).data.merged
  rows = frame.height / height
  lines = (0..rows).collect { |row| ["VSS", frame.bottom + row * height] } +
          (0...rows).collect { |row| ["VDD", frame.bottom + row * height + middle] }
  lines.each do |name, y|
    gap = RBA::Region::new(RBA::Box::new(frame.left, y - rail, frame.right, y + rail)) - metal1
    gap.is_empty? || found << ["the #{name} rail at y = #{DeckRules.um(y)} um is not one band across the array", gap]
  end
end

DeckRules.run(results, "nwell") do |found|
  nwell = polygons(31, 0).data.merged
  (0...(frame.height / height)).each do |row|
    y = frame.bottom + row * height + middle
    gap = RBA::Region::new(RBA::Box::new(frame.left, y - reach, frame.right, y + reach)) - nwell
    gap.is_empty? || found << ["NWell of the row at y = #{DeckRules.um(y)} um is not one band across the array", gap]
  end
end

# each pin footprint of a slice on an inner edge, with the neighbour whose opposite side holds the line,
# and the footprints on the array's outline
outer = []
DeckRules.run(results, "inner_pins") do |found|
  faces = Hash::new { |hash, key| hash[key] = [] }
  usable.each do |slice|
    slice.pins.each do |index, box|
      footprints(slice.outline, box).each { |side, line, lo, hi| faces[[slice.object_id, side]] << [index, line, lo, hi, box] }
    end
  end
  on_frame = lambda do |side, line|
    { "left" => frame.left, "right" => frame.right, "bottom" => frame.bottom, "top" => frame.top }[side] == line
  end
  usable.each do |slice|
    %w[left right bottom top].each do |side|
      faces[[slice.object_id, side]].each do |index, line, lo, hi, box|
        if on_frame.call(side, line)
          outer << [slice, index, box]
          next
        end
        vertical = %w[left right].include?(side)
        neighbour = usable.find do |other|
          next false if other.equal?(slice)
          o = other.outline
          if vertical
            (side == "left" ? o.right : o.left) == line && o.bottom <= lo && hi <= o.top
          else
            (side == "bottom" ? o.top : o.bottom) == line && o.left <= lo && hi <= o.right
          end
        end
        name = layout.get_info(index).to_s
        unless neighbour
          found << ["a #{name} pin of #{where(slice)} on its #{side} edge faces no slice's edge", box]
          next
        end
        partner = faces[[neighbour.object_id, OPPOSITE[side]]].any? do |other_index, other_line, other_lo, other_hi, _|
          other_index == index && other_line == line && other_lo == lo && other_hi == hi
        end
        partner || found << ["a #{name} pin of #{where(slice)} on its #{side} edge meets no #{name} pin of the same span " \
                             "on #{where(neighbour)}", box]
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
    text_index = DeckRules.index(layout, info.layer, 25)
    texts[index] = []
    next unless text_index
    top.shapes(text_index).each { |shape| texts[index] << shape.text if shape.is_text? }
  end
  own_pins.each do |index, box|
    name = layout.get_info(index).to_s
    touches = footprints(frame, box).any?
    inside = (RBA::Region::new(box) - RBA::Region::new(frame) - DeckRules.region_of(outer.select { |_, i, _| i == index }.collect(&:last))).is_empty?
    touches || found << ["an array pin on #{name} does not lie on the array's outline", box]
    inside || found << ["an array pin on #{name} reaches past the outline where no slice pin does", box]
    on = texts[index].select { |text| box.contains?(text.position) }
    on.size == 1 || found << ["an array pin on #{name} carries #{on.size} labels, not one", box]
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

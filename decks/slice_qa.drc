# Every slice must keep the frame of spec/template.toml so that it abuts any slice of its family on all
# four sides. Run as
#   klayout -b -r slice_qa.drc -rd input=CELL.gds -rd cell=CELL -rd cdl=CELL.cdl
#     [-rd template=spec/template.toml] [-rd kit_rules=sg13g2_tech_default.json] [-rd report=FILE.lyrdb]
# Each rule prints one line, "slice_qa CELL RULE: PASS (0)" or "FAIL (n)", and is one category of the
# report. Exit status 0 when every rule passes, 3 on a violation, 2 when the deck cannot run.

here = File.dirname(File.expand_path(__FILE__))
load File.join(here, "rules.rb")
load File.join(here, "template.rb")
DeckRules.deck = "slice_qa"

def stop(message)
  DeckRules.stop(message)
end

report_path = $report.to_s
DeckRules.clear(report_path)

# inputs
template_path = $template.to_s.empty? ? File.join(here, "..", "spec", "template.toml") : $template.to_s
kit_rules_path = DeckRules.kit_rules_path($kit_rules)
stop("no input: pass -rd input=CELL.gds") if $input.to_s.empty?
stop("no cell: pass -rd cell=CELL") if $cell.to_s.empty?
stop("no schematic: pass -rd cdl=CELL.cdl") if $cdl.to_s.empty?

# the kit's least spaces and their wide-metal forms, each with the layers it holds for
SPACES = [[[1], "Activ", "Act_b"], [[5], "GatPoly", "Gat_b"], [[6], "Cont", "Cnt_b"], [[8], "Metal1", "M1_b"],
          [[19], "Via1", "V1_b"], [[10, 30, 50, 67], "Metal2 to Metal5", "Mn_b"], [[29, 49, 66], "Via2 to Via4", "Vn_b"],
          [[125], "TopVia1", "TV1_b"], [[126], "TopMetal1", "TM1_b"], [[133], "TopVia2", "TV2_b"],
          [[134], "TopMetal2", "TM2_b"]].freeze
WIDE = [[[8], "Metal1", "M1_e", "M1_e_w"], [[10, 30, 50, 67], "Metal2 to Metal5", "Mn_e", "Mn_e_w"]].freeze
rule = DeckRules.kit_rules(kit_rules_path, SPACES.collect(&:last) + WIDE.flat_map { |entry| entry[2, 2] } + ["Cnt_a"])
grid = rule.fetch("grid")

begin
  template = SliceTemplate.read(template_path, grid)
  family = template.family_of($cell)
rescue SliceTemplate::Error => error
  stop(error.message)
end

layout = DeckRules.layout($input, $cell)
source($input, $cell)
flat

File.file?($cdl) || stop("no file #{$cdl}")
File.readable?($cdl) || stop("#{$cdl} cannot be read")

# the ports of the cell's subcircuit, continuation lines joined
def cdl_ports(path, cell)
  text = File.read(path).gsub(/\r?\n\+/, " ")
  found = text.each_line.select { |line| line =~ /\A\s*\.subckt\s+(\S+)/i && $1.casecmp?(cell) }
  found.size == 1 || stop("#{path} holds #{found.size} subcircuits named #{cell}, not one")
  words = found.first.split[2..]
  words.reject { |word| word.include?("=") }
end

ports = cdl_ports($cdl, $cell)
ports.empty? && stop("the subcircuit #{$cell} of #{$cdl} has no ports")

# the frame in nm, which equals the database unit
width = family.width
height = template.height
middle = template.middle
rail = template.rail_width / 2
frame = RBA::Box::new(0, 0, width, height)

def box(x0, y0, x1, y1)
  RBA::Region::new(RBA::Box::new(x0, y0, x1, y1))
end

def region_of(boxes)
  DeckRules.region_of(boxes)
end

def drawn(layer, datatype)
  polygons(layer, datatype).data.merged
end

def texts(layer, datatype)
  found = []
  labels(layer, datatype).data.each { |text| found << text }
  found
end

rails = { "VSS" => [RBA::Box::new(0, -rail, width, rail), RBA::Box::new(0, height - rail, width, height + rail)],
          "VDD" => [RBA::Box::new(0, middle - rail, width, middle + rail)] }
tie = template.length("taps.ptap_height") / 2
tie_psd = template.length("taps.ptap_psd_height") / 2
overhang = template.length("taps.ptap_psd_overhang")
ties = [RBA::Box::new(0, -tie, width, tie), RBA::Box::new(0, height - tie, width, height + tie)]
tie_psds = [RBA::Box::new(-overhang, -tie_psd, width + overhang, tie_psd),
            RBA::Box::new(-overhang, height - tie_psd, width + overhang, height + tie_psd)]
# pSD below this line and above its mirror belongs to a substrate tie, and between them to the PMOS:
# halfway between the tie's pSD and the PMOS band, so that either one a step too far fails its own rule
split = (tie_psd + middle - template.length("wells.psd_outer")) / 2
reach_x = [-width, 2 * width]

# rule results: each rule gives its violations as [description, region or box or nil]
results = {}
descriptions = {
  "outline" => "prBoundary is the family's width by the slice height, at the origin",
  "rails" => "VSS and VDD on Metal1 at the template's width and position, reaching both side edges, labelled",
  "pins" => "every pin on its family's track, layer and edge, labelled with its port name, and the CDL's ports",
  "crossing" => "nothing but the rails and the substrate ties reaches past the outline",
  "keep_out" => "inner shapes keep half the kit's least space from every edge",
  "wells" => "NWell and the PMOS pSD bands at the template's offsets, edge to edge",
  "ties" => "the NWell tie under VDD and a substrate tie on each VSS edge, with their pSD and contacts",
  "strap" => "the two VSS rails are one net through metal and vias alone",
}

DeckRules.run(results, "outline") do |found|
  boundary = polygons(189, 4).data
  wanted = RBA::Region::new(frame)
  if boundary.count != 1 || !boundary.is_box? || boundary.bbox != frame
    found << ["prBoundary must be one box (0, 0) to (#{DeckRules.um(width)}, #{DeckRules.um(height)}) um, " \
              "#{family.name} width by the slice height", boundary.is_empty? ? wanted : boundary ^ wanted]
  end
end

DeckRules.run(results, "rails") do |found|
  metal1 = drawn(8, 0)
  pins = drawn(8, 2)
  wanted = region_of(rails.values.flatten)
  difference = pins ^ wanted
  difference.is_empty? || found << ["the Metal1 pin shapes differ from the rails of the template", difference]
  rails.each do |name, boxes|
    boxes.each do |rail_box|
      missing = RBA::Region::new(rail_box) - metal1
      missing.is_empty? || found << ["the #{name} rail is not drawn in full on Metal1", missing]
      named = texts(8, 25).select { |text| rail_box.contains?(text.position) }
      named.empty? && found << ["the #{name} rail carries no label", RBA::Region::new(rail_box)]
      named.each do |text|
        text.string == name || found << ["a label #{text.string} on the #{name} rail", RBA::Region::new(rail_box)]
      end
    end
  end
  stray = texts(8, 25).reject { |text| rails.values.flatten.any? { |rail_box| rail_box.contains?(text.position) } }
  stray.each { |text| found << ["the Metal1 label #{text.string} lies on no rail", RBA::Region::new(RBA::Box::new(text.position, text.position).enlarged(grid, grid))] }
  # at each side edge Metal1 covers the rails' spans and nothing else
  [0, width - grid].each do |x|
    strip = box(x, -rail, x + grid, height + rail)
    wrong = (metal1 & strip) ^ (wanted & strip)
    wrong.is_empty? || found << ["Metal1 at the #{x == 0 ? 'left' : 'right'} edge differs from the rails", wrong]
  end
end

DeckRules.run(results, "pins") do |found|
  plan = { "top" => [10, 2], "bottom" => [10, 2], "left" => [30, 2], "right" => [30, 2] }
  sizes = { 10 => [template.length("metal2.pin_width"), template.length("metal2.pin_depth")],
            30 => [template.length("metal3.pin_width"), template.length("metal3.pin_depth")] }
  wanted = Hash::new { |hash, key| hash[key] = [] }
  family.edges.each do |edge, tracks|
    layer = plan[edge].first
    across, depth = sizes[layer]
    tracks.each do |key, position, port|
      pin_box = case edge
                when "top" then RBA::Box::new(position - across / 2, height - depth, position + across / 2, height)
                when "bottom" then RBA::Box::new(position - across / 2, 0, position + across / 2, depth)
                when "left" then RBA::Box::new(0, position - across / 2, depth, position + across / 2)
                else RBA::Box::new(width - depth, position - across / 2, width, position + across / 2)
                end
      wanted[layer] << [pin_box, port, "#{edge} #{key}"]
    end
  end
  [10, 30].each do |layer|
    pins = drawn(layer, 2)
    difference = pins ^ region_of(wanted[layer].collect(&:first))
    difference.is_empty? || found << ["the pin shapes on #{layer}/2 differ from the #{family.name} plan's tracks", difference]
    bare = pins - drawn(layer, 0)
    bare.is_empty? || found << ["a pin shape on #{layer}/2 is not over drawn metal of #{layer}/0", bare]
    labels = texts(layer, 25)
    wanted[layer].each do |pin_box, port, where|
      on = labels.select { |text| pin_box.contains?(text.position) }
      names = on.collect(&:string)
      names == [port] || found << ["the pin on the #{where} track carries #{names.empty? ? 'no label' : names.join(' and ')}, where the plan names #{port}", RBA::Region::new(pin_box)]
    end
    labels.reject { |text| wanted[layer].any? { |pin_box, _, _| pin_box.contains?(text.position) } }.each do |text|
      found << ["the label #{text.string} on #{layer}/25 lies on no pin of the plan", RBA::Region::new(RBA::Box::new(text.position, text.position).enlarged(grid, grid))]
    end
  end
  layout.layer_indexes.each do |index|
    info = layout.get_info(index)
    next if [[8, 2], [10, 2], [30, 2], [8, 25], [10, 25], [30, 25]].include?([info.layer, info.datatype])
    next unless [2, 25].include?(info.datatype)
    shapes = DeckRules.shapes_of(layout, $cell, index)
    marks = texts(info.layer, info.datatype)
    next if shapes.is_empty? && marks.is_empty?
    found << ["#{info.layer}/#{info.datatype} holds pins or labels, where the plan has none", shapes.is_empty? ? RBA::Region::new(frame) : shapes]
  end
  named = (family.edges.values.flatten(1).collect(&:last) + rails.keys).uniq
  (ports - named).each { |port| found << ["the CDL's port #{port} has no pin in the #{family.name} plan", nil] }
  (named - ports).each { |port| found << ["the pin #{port} is no port of the subcircuit in #{$cdl}", nil] }
end

DeckRules.run(results, "crossing") do |found|
  outside_allowed = {
    [8, 0] => rails["VSS"],
    [8, 2] => rails["VSS"],
    [1, 0] => ties,
    [6, 0] => ties,
    [14, 0] => tie_psds,
  }
  layout.layer_indexes.each do |index|
    info = layout.get_info(index)
    next if [info.layer, info.datatype] == [189, 4]
    shapes = DeckRules.shapes_of(layout, $cell, index)
    outside = shapes - RBA::Region::new(frame)
    outside -= region_of(outside_allowed.fetch([info.layer, info.datatype], []))
    outside.is_empty? || found << ["#{info.layer}/#{info.datatype} reaches past the outline", outside]
  end
end

DeckRules.run(results, "keep_out") do |found|
  allowed = {
    1 => region_of(ties), 6 => region_of(ties),
    8 => region_of(rails.values.flatten),
    10 => drawn(10, 2), 30 => drawn(30, 2),
  }
  # half a space, rounded up to the grid
  margin_of = lambda do |space|
    margin = (space + 1) / 2
    margin % grid == 0 ? margin : margin + grid - margin % grid
  end
  ring = lambda do |margin|
    RBA::Region::new(frame) - RBA::Region::new(RBA::Box::new(margin, margin, width - margin, height - margin))
  end
  SPACES.each do |layers, name, key|
    margin = margin_of.call(rule.fetch(key))
    layers.each do |layer|
      near = (drawn(layer, 0) & ring.call(margin)) - allowed.fetch(layer, RBA::Region::new)
      near.is_empty? || found << ["#{name} on #{layer}/0 lies nearer than #{DeckRules.um(margin)} um (half of #{key}) to an edge", near]
    end
  end
  # a wide line keeps half the wide-metal space, as the kit finds wide lines
  WIDE.each do |layers, name, key, wide_key|
    margin = margin_of.call(rule.fetch(key))
    half_width = rule.fetch(wide_key) / 2
    layers.each do |layer|
      wide = drawn(layer, 0).sized(-half_width).sized(half_width)
      near = (wide & ring.call(margin)) - allowed.fetch(layer, RBA::Region::new)
      near.is_empty? || found << ["#{name} wider than #{DeckRules.um(rule.fetch(wide_key))} um on #{layer}/0 lies nearer than " \
                                  "#{DeckRules.um(margin)} um (half of #{key}) to an edge", near]
    end
  end
end

DeckRules.run(results, "wells") do |found|
  reach = template.length("wells.nwell_reach")
  nwell = drawn(31, 0)
  difference = nwell ^ box(0, middle - reach, width, middle + reach)
  difference.is_empty? || found << ["NWell differs from the band #{DeckRules.um(reach)} um each side of VDD, edge to edge", difference]
  inner = template.length("wells.psd_inner")
  outer = template.length("wells.psd_outer")
  bands = region_of([RBA::Box::new(0, middle - outer, width, middle - inner), RBA::Box::new(0, middle + inner, width, middle + outer)])
  between = box(reach_x[0], split, reach_x[1], height - split)
  difference = (drawn(14, 0) & between) ^ bands
  difference.is_empty? || found << ["pSD between the substrate ties differs from the PMOS bands of the template", difference]
end

DeckRules.run(results, "ties") do |found|
  activ = drawn(1, 0)
  psd = drawn(14, 0)
  contacts = polygons(6, 0).data
  inset = template.length("wells.ntap_inset")
  half_tap = template.length("wells.ntap_height") / 2
  ntap = RBA::Box::new(inset, middle - half_tap, width - inset, middle + half_tap)
  piece = activ.interacting(RBA::Region::new(ntap))
  (piece ^ RBA::Region::new(ntap)).is_empty? ||
    found << ["the NWell tie's Activ differs from the template's tie under VDD", piece ^ RBA::Region::new(ntap)]
  (RBA::Region::new(ntap) - drawn(31, 0)).is_empty? || found << ["the NWell tie is not inside NWell", RBA::Region::new(ntap)]
  (psd & RBA::Region::new(ntap)).is_empty? || found << ["pSD covers the NWell tie", psd & RBA::Region::new(ntap)]
  contacts.inside(RBA::Region::new(ntap)).is_empty? && found << ["the NWell tie has no contact", RBA::Region::new(ntap)]
  size = rule.fetch("Cnt_a")
  pitch = template.pitch
  ties.zip(tie_psds, [0, height]).each do |tie_box, psd_box, edge|
    where = edge == 0 ? "bottom" : "top"
    piece = activ.interacting(RBA::Region::new(tie_box))
    (piece ^ RBA::Region::new(tie_box)).is_empty? ||
      found << ["the #{where} substrate tie's Activ differs from the full-width band of the template", piece ^ RBA::Region::new(tie_box)]
    zone = edge == 0 ? box(reach_x[0], -split, reach_x[1], split) : box(reach_x[0], height - split, reach_x[1], height + split)
    difference = (psd & zone) ^ RBA::Region::new(psd_box)
    difference.is_empty? || found << ["the #{where} substrate tie's pSD differs from the template's", difference]
    on_tie = contacts.interacting(RBA::Region::new(tie_box))
    on_tie.is_empty? && found << ["the #{where} substrate tie has no contact", RBA::Region::new(tie_box)]
    on_tie.each do |contact|
      centre = contact.bbox.center
      square = contact.is_box? && contact.bbox.width == size && contact.bbox.height == size
      next if square && centre.y == edge && (centre.x - pitch / 2) % pitch == 0
      found << ["a contact of the #{where} substrate tie is not a #{DeckRules.um(size)} um square centred on the edge at a half-pitch point", RBA::Region::new(contact)]
    end
  end
end

DeckRules.run(results, "strap") do |found|
  stack = [[8, 0], [19, 0], [10, 0], [29, 0], [30, 0], [49, 0], [50, 0], [66, 0], [67, 0]]
  netter = RBA::LayoutToNetlist::new(RBA::RecursiveShapeIterator::new(layout, layout.cell($cell), []))
  made = stack.collect { |layer, datatype| netter.make_layer(layout.layer(layer, datatype), "l#{layer}") }
  made.each { |layer| netter.connect(layer) }
  made.each_cons(2) { |lower, upper| netter.connect(lower, upper) }
  netter.extract_netlist
  nets = rails["VSS"].collect { |rail_box| netter.probe_net(made.first, RBA::Point::new(width / 2, rail_box.center.y)) }
  if nets.any?(&:nil?)
    found << ["a VSS rail has no Metal1 at its middle", region_of(rails["VSS"])]
  elsif nets.first.cluster_id != nets.last.cluster_id
    found << ["the two VSS rails are not joined by metal and vias alone", region_of(rails["VSS"])]
  end
end

DeckRules.finish(results, descriptions, report_path, $input, $cell, layout.dbu)

# Each net that the kit's LVS forms through diffusion, wells, substrate ties and same-named labels
# must be one piece of metal, vias and contacts alone. Run as
#   klayout -b -r metal_joined.lvs -rd input=CELL.gds -rd cell=CELL [-rd report=CELL.lyrdb]
# Exit status 0 when every net is joined, 3 when one is split and 2 when the check cannot run.
# KLayout ends a script with status 1 on an uncaught exception and with n on exit(n), but with 0
# after the DSL's own error(), so every failure here leaves through stop or exit(3).

def stop(message)
  $stderr.puts("metal_joined: #{message}")
  exit(2)
end

# a stale report must not outlive a run that cannot finish, so it goes before any input is checked
report = $report.to_s
begin
  File.delete(report) if !report.empty? && File.exist?(report)
rescue SystemCallError => error
  stop("the old report #{report} cannot be deleted: #{error.message}")
end

# input
stop("no input: pass -rd input=CELL.gds") if $input.to_s.empty?
stop("no cell: pass -rd cell=CELL") if $cell.to_s.empty?
File.file?($input) || stop("no file #{$input}")
File.readable?($input) || stop("#{$input} cannot be read")

begin
  layout = RBA::Layout::new
  layout.read($input)
rescue => error
  stop("#{$input} does not read as a layout: #{error.message.lines.first.strip}")
end
layout.has_cell?($cell) || stop("#{$input} holds no cell #{$cell}")
source($input, $cell)

# labels in subcells are ignored, so the labels of the instances of an array never reach its top;
# the cell name is a glob pattern here, hence the count below
top = source.select("-*", "+#{$cell}")

# layers the kit's LVS gives a meaning that this deck does not model
{ [32, 0] => "NBuLay", [60, 0] => "DigiSub", [46, 21] => "PWell block", [24, 0] => "RES",
  [128, 0] => "PolyRes", [8, 29] => "Metal1 res", [10, 29] => "Metal2 res", [30, 29] => "Metal3 res",
  [50, 29] => "Metal4 res", [67, 29] => "Metal5 res", [126, 29] => "TopMetal1 res",
  [134, 29] => "TopMetal2 res", [36, 0] => "MIM", [129, 0] => "Vmim", [27, 0] => "IND",
  [27, 2] => "IND pin", [99, 31] => "diode recognition" }.each do |(layer, purpose), name|
  next if polygons(layer, purpose).is_empty?
  stop("#{$cell} holds #{name} (#{layer}/#{purpose}), which this check does not model")
end
top.labels(31, 25).is_empty? ||
  stop("#{$cell} holds a label on NWell (31/25), which this check does not model")

# metals as the kit's LVS builds them: drawing and filler less slits, never the pin purpose
stack = [["Metal1", 8], ["Metal2", 10], ["Metal3", 30], ["Metal4", 50], ["Metal5", 67],
         ["TopMetal1", 126], ["TopMetal2", 134]]
metal_names = stack.collect(&:first)
metals = stack.collect { |_, layer| polygons(layer, 0).join(polygons(layer, 22)).not(polygons(layer, 24)) }
vias = [19, 29, 49, 66, 125, 133].collect { |layer| polygons(layer, 0) }
texts = stack.collect { |_, layer| top.labels(layer, 25) }
cont = polygons(6, 0)
gatpoly = polygons(5, 0).join(polygons(5, 22))

metals.sum(&:count) > 0 || stop("#{$cell} has no metal from Metal1 to TopMetal2")
stack.sum { |_, layer| labels(layer, 25).count } > 0 ||
  stop("#{$cell} has no labels on the text purpose of any metal, in itself or its subcells")
top_texts = stack.sum do |_, layer|
  index = layout.find_layer(layer, 25)
  index ? layout.cell($cell).shapes(index).each.count(&:is_text?) : 0
end
texts.sum(&:count) == top_texts ||
  stop("#{texts.sum(&:count)} labels were selected from #{$cell} itself, which holds #{top_texts}")

# diffusion and wells, derived as in the kit's general derivations
activ = polygons(1, 0).join(polygons(1, 22))
psd = polygons(14, 0)
nwell = polygons(31, 0)
salblock = polygons(28, 0)
nactiv = activ.not(psd.join(polygons(7, 21)))
pactiv = activ.and(psd)
gate = gatpoly.and(activ)
ngate = nactiv.and(gate)
pgate = pactiv.and(gate)
nsd = nactiv.not(nwell).interacting(ngate).not(ngate)
psd_fet = pactiv.and(nwell).interacting(pgate).not(pgate)

# the substrate spans the whole cell, under the NWell too, so every pwell island is one net
substrate = extent
pwell = substrate.not(nwell)
ntap = nactiv.and(nwell).not(gatpoly)
ptap = pactiv.and(pwell).not(gatpoly)

# salicide bridges where source or drain abuts a tie
nsd_ptap = nsd.not(salblock).edges.and(ptap.not(salblock).edges).extended(1.nm, 1.nm, 1.nm, 1.nm)
psd_ntap = psd_fet.not(salblock).edges.and(ntap.not(salblock).edges).extended(1.nm, 1.nm, 1.nm, 1.nm)

# LVSEngine#netter of KLayout 0.30.8 calls LVSNetter.new without the engine, so both are made directly
tied = LVS::LVSNetter::new(self)
bare = LVS::LVSNetter::new(self)

# metal stack of both passes
[tied, bare].each do |netter|
  netter.connect(cont, metals.first)
  vias.each_with_index do |via, level|
    netter.connect(metals[level], via)
    netter.connect(via, metals[level + 1])
  end
end

# tied pass
tied.connect(substrate, pwell)
tied.connect(pwell, ptap)
tied.connect(nwell, ntap)
[ntap, ptap, gatpoly, nsd, psd_fet].each { |layer| tied.connect(layer, cont) }
tied.connect(nsd, nsd_ptap)
tied.connect(nsd_ptap, ptap)
tied.connect(psd_fet, psd_ntap)
tied.connect(psd_ntap, ntap)
metals.zip(texts).each { |metal, text| tied.connect(metal, text) }

# a port's labels are one net, as the slice's neighbours join them; without this a port cut in two
# would be two nets in both passes and never judged
tied.connect_implicit("*")

tied_l2n = tied.l2n_data
bare_l2n = bare.l2n_data
dbu = tied_l2n.internal_layout.dbu

def spot(point, dbu)
  format("(%.3f, %.3f)", point.x * dbu, point.y * dbu)
end

def inner_point(polygon)
  box = polygon.bbox
  return box.center if polygon.inside?(box.center)
  polygon.each_edge(0) do |edge|
    # hulls run clockwise, so the inside lies to the right of each edge
    d = edge.d
    step = RBA::Vector::new(d.y <=> 0, -(d.x <=> 0))
    point = RBA::Point::new((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2) + step
    return point if polygon.inside?(point)
  end
  polygon.each_point_hull.first
end

# every label lies on the metal of its own layer, and one net carries one name: a net of two names
# is joined by the name the extractor keeps, so a pad of the other name would go unjudged
named = Hash::new { |hash, key| hash[key] = [] }
metals.zip(texts).each do |metal, text|
  text.data.each do |label|
    net = tied_l2n.probe_net(metal.data, label.position)
    net || stop("the label #{label.string} at #{spot(label.position, dbu)} lies on no drawn metal of its layer")
    named[net.cluster_id] |= [label.string]
  end
end
named.each_value do |strings|
  strings.size == 1 || stop("one net of #{$cell} carries the labels #{strings.sort.join(' and ')}")
end

# the metal pieces of each tied net
pieces = Hash::new { |hash, key| hash[key] = [] }
names = {}
bare_top = bare_l2n.netlist.top_circuits
bare_top.size == 1 || stop("#{$cell} extracts to #{bare_top.size} top circuits, not one")
bare_top.first.each_net do |net|
  shapes = metals.collect { |metal| bare_l2n.shapes_of_net(net, metal.data, true) }
  index = shapes.index { |region| !region.is_empty? }
  next unless index
  point = inner_point(shapes[index].each.first)
  owner = tied_l2n.probe_net(metals[index].data, point)
  owner || stop("the metal at #{spot(point, dbu)} lies on no net of the tied pass")
  key = owner.cluster_id
  pieces[key] << shapes
  names[key] ||= owner.name.to_s.empty? ? "net at #{spot(point, dbu)}" : owner.name
end

split = pieces.keys.select { |key| pieces[key].size > 1 }.sort_by { |key| names[key] }

# one item for each piece of a split net
unless report.empty?
  rdb = RBA::ReportDatabase::new("metal_joined")
  rdb.original_file = $input
  rdb.top_cell_name = $cell
  rdb_cell = rdb.create_cell($cell)
  category = rdb.create_category("metal_joined")
  category.description = "metal pieces of a net that diffusion, a well, a tie or its labels join"
  split.each do |key|
    pieces[key].each_with_index do |shapes, number|
      item = rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
      item.add_value("#{names[key]}: piece #{number + 1} of #{pieces[key].size}")
      shapes.each_with_index do |region, level|
        tag = rdb.user_tag_id(metal_names[level])
        region.merged.each do |polygon|
          value = RBA::RdbItemValue::new(polygon.to_dtype(dbu))
          value.tag_id = tag
          item.add_value(value)
        end
      end
    end
  end
  begin
    rdb.save(report)
  rescue => error
    stop("the report #{report} cannot be written: #{error.message.lines.first.strip}")
  end
end

if split.empty?
  puts("metal_joined #{$cell}: PASS (#{pieces.size} nets)")
else
  puts("metal_joined #{$cell}: FAIL (#{split.size} of #{pieces.size} nets split)")
  split.each { |key| puts("metal_joined #{$cell} #{names[key]}: FAIL (#{pieces[key].size} pieces of metal)") }
  exit(3)
end

# bitrue hardening deck
#
# klayout -b -r rules/hardening.drc -rd input=CELL.gds -rd rules=rules/hardening.toml \
#   -rd kit_rules=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
#   -rd report=CELL.lyrdb -rd figures=CELL.json

require "json"

# check the command line
{ "input" => $input, "rules" => $rules, "kit_rules" => $kit_rules,
  "report" => $report, "figures" => $figures }.each do |name, value|
  raise "hardening.drc: no -rd #{name}=..." if value.nil? || value.empty?
end
[$input, $rules, $kit_rules].each do |path|
  raise "hardening.drc: #{path}: no such file" unless File.file?(path)
end

# read the project's values, a TOML file of sections and numbers
def read_values(path)
  values = {}
  section = nil
  File.readlines(path).each_with_index do |line, number|
    text = line.sub(/#.*/, "").strip
    next if text.empty?
    if (found = text.match(/\A\[([A-Za-z_]+)\]\z/))
      section = found[1]
      values[section] = {}
    elsif section && (found = text.match(/\A([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([0-9]+(\.[0-9]+)?)\z/))
      values[section][found[1]] = found[2].to_f
    else
      raise "hardening.drc: #{path}:#{number + 1}: can't read '#{line.strip}'"
    end
  end
  values
end

def value_of(values, section, key, path)
  number = (values[section] || {})[key]
  raise "hardening.drc: #{path}: no #{section}.#{key}" if number.nil? || number <= 0
  number
end

values = read_values($rules)
ring_width = value_of(values, "hardening", "ring_width", $rules)
guard_pitch = value_of(values, "hardening", "guard_contact_pitch", $rules)
np_spacing = value_of(values, "hardening", "np_spacing", $rules)
rail_tap_width = value_of(values, "template", "rail_tap_width", $rules)

kit = JSON.parse(File.read($kit_rules))["drc_rules"]
raise "hardening.drc: #{$kit_rules}: no drc_rules" unless kit.is_a?(Hash)
kit_value = lambda do |key|
  raise "hardening.drc: #{$kit_rules}: no rule #{key}" unless kit[key].is_a?(Numeric)
  kit[key].to_f
end
nwell_to_ptap = kit_value.call("NW_f")
psd_to_ntap = kit_value.call("pSD_d1")
active_space = kit_value.call("Act_b")
poly_to_active = kit_value.call("Gat_d")

source($input)
report("bitrue hardening rules", $report)
flat

dbu = source.layout.dbu
units = lambda { |um| (um / dbu).round }

# find every placement of a library cell
layout = source.layout
boundary_layer = layout.find_layer(189, 4)
library_boxes = []
visit = lambda do |cell, trans|
  if cell.name.start_with?("bt_")
    shapes = []
    cell.shapes(boundary_layer).each { |shape| shapes << shape unless shape.is_text? } if boundary_layer
    unless shapes.size == 1 && shapes[0].polygon.is_box?
      raise "hardening.drc: #{cell.name} has #{shapes.size} PR boundary shapes, expected one box"
    end
    library_boxes << shapes[0].bbox.transformed(trans)
  end
  cell.each_inst do |inst|
    raise "hardening.drc: #{cell.name} holds an array" if inst.is_regular_array?
    visit.call(inst.cell, trans * inst.trans)
  end
end
visit.call(source.cell_obj, RBA::Trans::new)
raise "hardening.drc: no cell named bt_* in #{$input}" if library_boxes.empty?
zones = RBA::Region::new
library_boxes.each { |box| zones.insert(box.enlarged(0, units.call(rail_tap_width) / 2)) }
zone = DRC::DRCLayer::new(self, zones.merged)

# layers
activ = input(1, 0)
gatpoly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
psd = input(14, 0)
nwell = input(31, 0)
metal1_labels = labels(8, 25) + labels(8, 2)

# diffusions and taps of the library cells
inside = activ & zone
islands = inside.interacting(gatpoly)
taps = inside.not_interacting(gatpoly)
ptap = (taps & psd) - nwell
ntap = (taps & nwell) - psd
nmos = islands.not_interacting(islands & nwell)
pmos = islands.not_interacting(islands - nwell)

# island_well
islands.interacting(islands & nwell).interacting(islands - nwell)
  .output("island_well", "diffusion crosses the NWell edge")

# ring_closure, ring_own
closure = nil
own = nil
[[ptap, nmos], [ntap, pmos]].each do |ring, kind|
  holes = ring.holes
  open = kind.not_inside(holes)
  shared = kind.inside(holes.interacting(kind, 2))
  closure = closure ? closure + open : open
  own = own ? own + shared : shared
end
closure.output("ring_closure", "diffusion not enclosed by a closed ring of its own tap type")
own.output("ring_own", "diffusion shares its ring with another")

# ring_width
(ptap.width(ring_width.um) + ntap.width(ring_width.um))
  .output("ring_width", "guard ring narrower than #{ring_width} um")

# np_spacing
nmos.separation(pmos, np_spacing.um).output("np_spacing", "NMOS to PMOS diffusion below #{np_spacing} um")

# ring_connection
connection = nil
[[ptap, "VSS"], [ntap, "VDD"]].each do |ring, supply|
  touching = cont.interacting(ring)
  guard = touching.not_interacting(touching - ring)
  joined = metal1.interacting(metal1_labels.texts(supply))
  floating = guard.interacting(guard - joined)
  connection = connection ? connection + floating : floating
end
connection.output("ring_connection", "guard contact not under Metal1 joined to its rail")

# junction_activ, junction_nwell, junction_psd, junction_poly
rings = ptap + ntap
rings.separation(activ.not_interacting(rings), active_space.um)
  .output("junction_activ", "Activ within Act.b of a guard ring")
ptap.separation(nwell, nwell_to_ptap.um).output("junction_nwell", "NWell within NW.f of a substrate ring")
ntap.separation(psd, psd_to_ntap.um).output("junction_psd", "pSD within pSD.d1 of an NWell ring")
rings.separation(gatpoly, poly_to_active.um).output("junction_poly", "GatPoly within Gat.d of a guard ring")

# guard_contact_pitch, guard_contact_missing
class Grid
  def initialize(step = 2000)
    @step = step
    @buckets = {}
  end

  def keys(box)
    result = []
    (box.left.div(@step)..box.right.div(@step)).each do |ix|
      (box.bottom.div(@step)..box.top.div(@step)).each { |iy| result << [ix, iy] }
    end
    result
  end

  def add(box, item)
    keys(box).each { |key| (@buckets[key] ||= []) << item }
  end

  def near(box)
    found = {}
    keys(box).each { |key| (@buckets[key] || []).each { |item| found[item] = true } }
    found.keys
  end
end

pitch = units.call(guard_pitch)
amount = 2 * units.call(ring_width)
rail_lines = library_boxes.map(&:bottom) + library_boxes.map(&:top)
steps = RBA::EdgePairs::new
missing = RBA::Region::new
widest = {}
dot = lambda { |p| RBA::Edge::new(p, p) }
[[ptap, "ptap"], [ntap, "ntap"]].each do |ring, name|
  region = ring.data
  touching = cont.interacting(ring)
  guard = touching.not_interacting(touching - ring)
  centres = guard.data.each.map { |polygon| polygon.bbox.center }
  sides = region.sized(-amount, 0, 2).sized(amount, 0, 2).each.map { |p| ["h", p.bbox] }
  sides += region.sized(0, -amount, 2).sized(0, amount, 2).each.map { |p| ["v", p.bbox] }
  near_contacts = Grid::new
  near_sides = Grid::new
  centres.each { |c| near_contacts.add(RBA::Box::new(c, c), [c.x, c.y]) }
  sides.each_with_index { |(_, box), index| near_sides.add(box, index) }
  sides.each_with_index do |(axis, box), index|
    along = axis == "h" ? lambda { |p| p.x } : lambda { |p| p.y }
    kind = axis == "v" ? "legs" : (rail_lines.include?(box.center.y) ? "rail" : "strip")
    members = near_contacts.near(box).map { |x, y| RBA::Point::new(x, y) }.select { |c| box.contains?(c) }
    members.sort_by! { |c| along.call(c) }
    if members.empty?
      missing.insert(box)
      next
    end
    ends = if axis == "h"
             [RBA::Point::new(box.left, box.center.y), RBA::Point::new(box.right, box.center.y)]
           else
             [RBA::Point::new(box.center.x, box.bottom), RBA::Point::new(box.center.x, box.top)]
           end
    chain = members.dup
    [[0, ends[0]], [-1, ends[1]]].each do |position, finish|
      joined = near_sides.near(RBA::Box::new(finish, finish))
                         .select { |i| i != index && sides[i][1].contains?(finish) }.map { |i| sides[i][1] }
      last = chain[position]
      if joined.empty?
        gap = (along.call(finish) - along.call(last)).abs
        steps.insert(RBA::EdgePair::new(dot.call(finish), dot.call(last))) if 2 * gap > pitch
        next
      end
      next if joined.any? { |other| other.contains?(last) }
      keys = members.map { |c| [c.x, c.y] }
      others = joined.flat_map { |other| near_contacts.near(other).select { |x, y| other.contains?(RBA::Point::new(x, y)) } }
                     .reject { |key| keys.include?(key) }.map { |x, y| RBA::Point::new(x, y) }
      next if others.empty?
      nearest = others.min_by { |c| c.distance(last) }
      position == 0 ? chain.unshift(nearest) : chain.push(nearest)
    end
    chain.each_cons(2) do |a, b|
      step = a.distance(b)
      steps.insert(RBA::EdgePair::new(dot.call(a), dot.call(b))) if step > pitch
      widest["#{name}_#{kind}"] = [widest["#{name}_#{kind}"] || 0, step].max
    end
  end
end
DRC::DRCLayer::new(self, steps).output("guard_contact_pitch", "guard contact step above #{guard_pitch} um")
DRC::DRCLayer::new(self, missing).output("guard_contact_missing", "ring side without a guard contact")

# figures
least = lambda do |a, b|
  distances = a.separation(b, 5.0.um).data.each.map(&:distance)
  distances.empty? ? nil : (distances.min * dbu).round(4)
end
ring_least = {}
[[ptap, "ptap"], [ntap, "ntap"]].each do |ring, name|
  next if ring.data.is_empty?
  distances = ring.width((2 * ring_width).um).data.each.map(&:distance)
  ring_least[name] = ((distances.empty? ? 2 * units.call(ring_width) : distances.min) * dbu).round(4)
end
figures = {
  "np_least_um" => least.call(nmos, pmos),
  "ring_width_least_um" => ring_least,
  "guard_widest_step_um" => widest.transform_values { |step| (step * dbu).round(4) },
}
outside = activ.interacting(gatpoly).not_interacting(zone)
unless outside.data.is_empty?
  kit_nmos = outside.not_interacting(outside & nwell)
  kit_pmos = outside.not_interacting(outside - nwell)
  found = [least.call(nmos, kit_pmos), least.call(pmos, kit_nmos)].compact
  figures["junction_np_least_um"] = found.min
end
File.write($figures, JSON.pretty_generate(figures) + "\n")

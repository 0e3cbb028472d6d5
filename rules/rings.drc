# Tilco ring rule deck

require 'json'
require 'yaml'

ROW_TABLE = File.join(File.dirname(__FILE__), '..', 'common', 'row.txt')
RAIL = { 'ptap1' => 'VSS', 'ntap1' => 'VDD' }
RULES = %w[ring.n ring.p ring.tie ring.match pair.space]
NAME = /\A[A-Za-z_][A-Za-z0-9_]*\z/
NUMBER = /\A[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\z/

$result = { 'gds' => $gds, 'spec' => $spec, 'cdl' => $cdl,
            'rules' => RULES.map { |rule| [rule, []] }.to_h,
            'rings' => [], 'pairs' => [] }

def write_report
  return unless $report
  File.write($report, JSON.pretty_generate($result) + "\n")
end

# Stop on an input that cannot be judged, with the report saying why
def stop(message)
  puts "error: #{message}"
  $result['status'] = 'error'
  $result['error'] = message
  write_report
  exit 2
end

# Figures of the row template: name, values, then their section
def row_table(path)
  stop("#{path}: no row table") unless File.file?(path) && File.readable?(path)
  table = {}
  File.readlines(path).each_with_index do |line, index|
    line = line.strip
    next if line.empty? || line.start_with?('#')
    words = line.split
    name = words.shift
    values = []
    values << Float(words.shift) while !words.empty? && words.first =~ NUMBER
    unless name =~ /\A[a-z][a-z0-9_]*\z/ && !values.empty? && !words.empty?
      stop("#{path}:#{index + 1}: cannot read '#{line}' (name, values, section)")
    end
    stop("#{path}:#{index + 1}: #{name} is given twice") if table.key?(name)
    table[name] = values
  end
  table
end

def figure(table, name)
  stop("#{ROW_TABLE}: no #{name}") unless table.key?(name)
  table[name].first
end

row = row_table(ROW_TABLE)
ROW = figure(row, 'row')
TIE_HALF = figure(row, 'tie_half')
BAR = figure(row, 'bar')
RING_PITCH = figure(row, 'ring_pitch')
PAIR_SPACING = figure(row, 'pair_spacing')
$result['limits'] = { 'row_um' => ROW, 'ring_pitch_um' => RING_PITCH, 'pair_spacing_um' => PAIR_SPACING }

def um(value)
  (value * 1000.0).round / 1000.0
end

# Read the spec file
stop('no spec file given (-rd spec=FILE)') unless $spec
stop("#{$spec}: no such spec file") unless File.file?($spec) && File.readable?($spec)
begin
  spec = YAML.safe_load(File.read($spec))
rescue Psych::Exception => error
  stop("#{$spec}: garbled YAML: #{error.message.lines.first.strip}")
end
stop("#{$spec}: garbled YAML: not a mapping of keys") unless spec.is_a?(Hash)
%w[cell storage sensitive pairs rings ties].each do |key|
  stop("#{$spec}: missing key '#{key}'") unless spec.key?(key)
end

def names(key, value)
  stop("#{$spec}: #{key} must be a list of names") unless value.is_a?(Array)
  value.each do |name|
    stop("#{$spec}: #{key} holds '#{name}', which is not a net or instance name") unless name.is_a?(String) && name =~ NAME
  end
  value
end

cell = spec['cell']
stop("#{$spec}: cell '#{cell}' is not a cell name") unless cell.is_a?(String) && cell =~ NAME
storage = names('storage', spec['storage'])
sensitive = names('sensitive', spec['sensitive'])
ties = names('ties', spec['ties'])
stop("#{$spec}: pairs must be a list") unless spec['pairs'].is_a?(Array)
pairs = spec['pairs'].map do |pair|
  stop("#{$spec}: pair '#{pair}' must name exactly two nodes") unless pair.is_a?(Array) && pair.size == 2
  names('pairs', pair)
end
stop("#{$spec}: rings must be a list") unless spec['rings'].is_a?(Array)
rings = spec['rings'].map do |ring|
  stop("#{$spec}: garbled ring entry '#{ring}'") unless ring.is_a?(Hash) && ring.keys.sort == %w[guards instance tap]
  names('rings', [ring['instance']])
  stop("#{$spec}: ring #{ring['instance']} has tap '#{ring['tap']}', not ptap1 or ntap1") unless RAIL.key?(ring['tap'])
  names('guards', ring['guards'])
  ring
end
guarded = (storage + sensitive + rings.flat_map { |ring| ring['guards'] }).uniq
$result['cell'] = cell

# Read the ring and tie instances of the CDL
stop('no netlist given (-rd cdl=FILE)') unless $cdl
stop("#{$cdl}: no such netlist") unless File.file?($cdl) && File.readable?($cdl)
lines = []
File.read($cdl).each_line do |line|
  if line.start_with?('+') && !lines.empty?
    lines[-1] += ' ' + line[1..].strip
  else
    lines << line.strip
  end
end
taps = {}
inside = false
found = false
lines.each do |line|
  words = line.split
  next if words.empty? || words[0].start_with?('*')
  keyword = words[0].downcase
  if keyword == '.subckt'
    inside = words[1] == cell
    found ||= inside
  elsif keyword == '.ends'
    inside = false
  elsif inside && keyword.start_with?('r') && %w[ptap1 ntap1].include?(words[3])
    taps[words[0]] = words[3]
  end
end
stop("#{$cdl}: no subcircuit #{cell}") unless found

# Read the layout
stop('no layout given (-rd gds=FILE)') unless $gds
stop("#{$gds}: no such layout") unless File.file?($gds) && File.readable?($gds)
begin
  source($gds, cell)
rescue => error
  stop("#{$gds}: cannot read cell #{cell}: #{error.message.lines.first.strip}")
end

layers = {
  'Activ' => input(1, 0), 'GatPoly' => input(5, 0), 'Cont' => input(6, 0),
  'Metal1' => input(8, 0), 'pSD' => input(14, 0), 'NWell' => input(31, 0)
}
layers.each do |name, layer|
  stop("#{$gds}: layer #{name} is missing from #{cell}") if layer.data.is_empty?
end
activ, gatpoly, cont, metal1, psd, nwell = layers.values_at('Activ', 'GatPoly', 'Cont', 'Metal1', 'pSD', 'NWell')
metal1_text = labels(8, 25)
via1 = input(19, 0)
metal2 = input(10, 0)
metal2_text = labels(10, 25)
stop("#{$gds}: layer Metal1 text (8/25) is missing from #{cell}") if metal1_text.data.is_empty?

# Devices and taps, by the kit's layers
pactiv = activ & psd
nactiv = activ - psd
ngate = nactiv & gatpoly
pgate = pactiv & gatpoly
ndiff = (nactiv - nwell).interacting(ngate) - gatpoly
pdiff = (pactiv & nwell).interacting(pgate) - gatpoly
ptap = (pactiv - nwell) - gatpoly
ntap = (nactiv & nwell) - gatpoly

# Nets
connect(gatpoly, cont)
connect(ndiff, cont)
connect(pdiff, cont)
connect(ptap, cont)
connect(ntap, cont)
connect(cont, metal1)
connect(metal1, metal1_text)
connect(metal1, via1)
connect(via1, metal2)
connect(metal2, metal2_text)
circuit = netlist.circuit_by_name(cell)
stop("#{$gds}: no circuit extracted for #{cell}") unless circuit

nets = Hash.new { |hash, key| hash[key] = [] }
circuit.each_net do |net|
  net.name.to_s.split(',').each { |name| nets[name] << net }
end
label_names = []
metal1_text.data.each { |text| label_names << text.string }

# Drain diffusions of every guarded node and of every pair node
diffusions = {}
(guarded + pairs.flatten).uniq.each do |node|
  stop("#{$gds}: node #{node} has no Metal1 label in #{cell}") unless label_names.include?(node)
  nmos = RBA::Region.new
  pmos = RBA::Region.new
  nets[node].each do |net|
    nmos += l2n_data.shapes_of_net(net, ndiff.data, true)
    pmos += l2n_data.shapes_of_net(net, pdiff.data, true)
  end
  stop("#{$gds}: node #{node} drives no diffusion in #{cell}") if nmos.is_empty? && pmos.is_empty?
  diffusions[node] = { 'n' => nmos.merged, 'p' => pmos.merged }
end

dbu = source.layout.dbu
point_um = ->(point) { [um(point.x * dbu), um(point.y * dbu)] }
box_um = ->(box) { [um(box.left * dbu), um(box.bottom * dbu), um(box.right * dbu), um(box.top * dbu)] }
to_dbu = ->(value) { (value / dbu).round }

# Rings as holes of the merged tap Activ
found_rings = []
{ 'ptap1' => ptap, 'ntap1' => ntap }.each do |tap, layer|
  layer.data.merged.each do |polygon|
    polygon.holes.times do |index|
      hole = RBA::Polygon.new(polygon.each_point_hole(index).to_a)
      found_rings << { 'tap' => tap, 'polygon' => polygon, 'hole' => hole, 'nodes' => [] }
    end
  end
end

# Storage-node drivers, each in the hole of a ring of its own tap kind
{ 'ring.n' => ['n', ngate, ndiff, 'ptap1', 'NMOS'], 'ring.p' => ['p', pgate, pdiff, 'ntap1', 'PMOS'] }.each do |rule, (kind, gates, diffs, tap, device)|
  guarded.each do |node|
    drains = diffusions[node][kind]
    next if drains.is_empty?
    gates.data.interacting(drains).each do |gate|
      body = RBA::Region.new(gate)
      body += diffs.data.interacting(body)
      ring = found_rings.find { |candidate| candidate['tap'] == tap && (body - RBA::Region.new(candidate['hole'])).is_empty? }
      if ring
        ring['nodes'] |= [node]
      else
        $result['rules'][rule] << "#{device} at #{box_um.call(gate.bbox).join(' ')} drives #{node} and lies in no closed #{tap} ring"
      end
    end
  end
end
found_rings.select! { |ring| !ring['nodes'].empty? }

# Match found rings with the spec file and the CDL
rings.each do |ring|
  device = "R#{ring['instance']}"
  if !taps.key?(device)
    $result['rules']['ring.match'] << "ring #{ring['instance']} of the spec file is not a #{ring['tap']} instance #{device} of #{$cdl}"
  elsif taps[device] != ring['tap']
    $result['rules']['ring.match'] << "ring #{ring['instance']} is a #{ring['tap']} in the spec file and a #{taps[device]} in #{$cdl}"
  end
end
known = (rings.map { |ring| ring['instance'] } + ties).map { |name| "R#{name}" }
taps.each do |device, model|
  next if known.include?(device)
  $result['rules']['ring.match'] << "#{device} (#{model}) of #{$cdl} is neither a ring nor a tie of the spec file"
end

with_driver = lambda do |tap, node|
  kind = tap == 'ptap1' ? 'n' : 'p'
  diffusions[node] && !diffusions[node][kind].is_empty?
end
rings.each do |ring|
  expected = ring['guards'].select { |node| with_driver.call(ring['tap'], node) }.sort
  match = found_rings.find { |candidate| !candidate['instance'] && candidate['tap'] == ring['tap'] && candidate['nodes'].sort == expected }
  if match
    match['instance'] = ring['instance']
  else
    $result['rules']['ring.match'] << "ring #{ring['instance']} (#{ring['tap']} guarding #{expected.join(' ')}) has no ring in the layout that holds exactly those drivers"
  end
end
found_rings.each do |ring|
  next if ring['instance']
  $result['rules']['ring.match'] << "#{ring['tap']} ring with hole #{box_um.call(ring['hole'].bbox).join(' ')} holds drivers of #{ring['nodes'].sort.join(' ')} and is not a ring of the spec file"
end

# Tie rows: bands of the tie half width about every rail line
tie_rows = lambda do |box|
  region = RBA::Region.new
  first = (box.bottom * dbu / ROW).floor - 1
  last = (box.top * dbu / ROW).ceil + 1
  (first..last).each do |index|
    centre = index * ROW
    region.insert(RBA::Box.new(box.left - 1000, to_dbu.call(centre - TIE_HALF), box.right + 1000, to_dbu.call(centre + TIE_HALF)))
  end
  region
end

polygons = lambda do |region|
  found = []
  region.each { |polygon| found << polygon }
  found
end

# Position of a point along a closed path
along = lambda do |points, point|
  best = nil
  travelled = 0.0
  points.each_with_index do |start, index|
    finish = points[(index + 1) % points.size]
    dx = finish.x - start.x
    dy = finish.y - start.y
    length = Math.hypot(dx, dy)
    t = length.zero? ? 0.0 : [[((point.x - start.x) * dx + (point.y - start.y) * dy) / (length * length), 0.0].max, 1.0].min
    distance = Math.hypot(start.x + t * dx - point.x, start.y + t * dy - point.y)
    best = [distance, travelled + t * length] if best.nil? || distance < best[0]
    travelled += length
  end
  best[1]
end

# Stretches of a closed path that lie inside a region
cuts = lambda do |points, region|
  stretches = []
  travelled = 0.0
  points.each_with_index do |start, index|
    finish = points[(index + 1) % points.size]
    length = start.distance(finish)
    (RBA::Region.new(RBA::Path.new([start, finish], 2)) & region).each do |piece|
      box = piece.bbox
      ends = [RBA::Point.new(box.left, box.bottom), RBA::Point.new(box.right, box.top)].map do |corner|
        length.zero? ? 0.0 : [[((corner.x - start.x) * (finish.x - start.x) + (corner.y - start.y) * (finish.y - start.y)) / (length * length), 0.0].max, 1.0].min * length
      end
      stretches << [travelled + ends.min, travelled + ends.max]
    end
    travelled += length
  end
  stretches
end

rail_metal = lambda do |name|
  metal1.data.interacting(metal1_text.data.with_text(name, false))
end

# Contacts on each ring's own bars, their straps and their pitch
found_rings.each do |ring|
  name = ring['instance'] || "#{ring['tap']} ring with hole #{box_um.call(ring['hole'].bbox).join(' ')}"
  rail = RAIL[ring['tap']]
  outline = RBA::Region.new(ring['polygon'])
  hole = RBA::Region.new(ring['hole'])
  rows = tie_rows.call(ring['polygon'].bbox)
  bars = (hole.sized(to_dbu.call(BAR)) & outline) - rows
  strapped_metal = rail_metal.call(rail)
  centreline = polygons.call(hole.sized(to_dbu.call(BAR / 2.0))).first.each_point_hull.to_a
  perimeter = centreline.each_with_index.sum { |point, index| point.distance(centreline[(index + 1) % centreline.size]) } * dbu
  contacts = polygons.call(cont.data.interacting(bars).not_interacting(rows).inside(outline)).map do |contact|
    centre = contact.bbox.center
    { 'x' => um(centre.x * dbu), 'y' => um(centre.y * dbu), 'along_um' => um(along.call(centreline, centre) * dbu),
      'strapped' => !strapped_metal.interacting(RBA::Region.new(contact)).is_empty? }
  end
  contacts.sort_by! { |contact| contact['along_um'] }

  contacts.reject { |contact| contact['strapped'] }.each do |contact|
    $result['rules']['ring.tie'] << "contact at #{contact['x']} #{contact['y']} on #{name} is not joined by Metal1 to #{rail}"
  end
  straps = contacts.select { |contact| contact['strapped'] }
  stretches = cuts.call(centreline, rows).map { |low, high| [low * dbu, high * dbu] }
  gaps = []
  straps.each_with_index do |contact, index|
    following = straps[(index + 1) % straps.size]
    low = contact['along_um']
    high = following['along_um']
    high += perimeter if index + 1 == straps.size
    crossed = stretches.any? do |first, last|
      [0.0, perimeter].any? { |shift| first + shift > low && last + shift < high }
    end
    gaps << high - low unless crossed
  end
  largest = gaps.max
  if straps.empty?
    $result['rules']['ring.tie'] << "#{name} carries no contact on its own bars joined by Metal1 to #{rail}"
  elsif largest && largest > RING_PITCH + 1e-6
    $result['rules']['ring.tie'] << format('%s has contacts %.3f um apart along its bars, more than the %.1f um pitch', name, largest, RING_PITCH)
  end

  $result['rings'] << { 'instance' => ring['instance'], 'tap' => ring['tap'], 'hole' => box_um.call(ring['hole'].bbox),
                        'guards' => ring['nodes'].sort, 'contacts' => contacts,
                        'largest_gap_um' => largest && um(largest) }
end

# Least distance between two regions, edge to edge
segment_point = lambda do |point, start, finish|
  dx = finish.x - start.x
  dy = finish.y - start.y
  span = dx * dx + dy * dy
  t = span.zero? ? 0.0 : [[((point.x - start.x) * dx + (point.y - start.y) * dy).to_f / span, 0.0].max, 1.0].min
  Math.hypot(start.x + t * dx - point.x, start.y + t * dy - point.y)
end
least_distance = lambda do |first, second|
  return 0.0 if first.interacting(second).count > 0
  best = nil
  first.each do |a|
    second.each do |b|
      a.each_edge do |ea|
        b.each_edge do |eb|
          d = [segment_point.call(ea.p1, eb.p1, eb.p2), segment_point.call(ea.p2, eb.p1, eb.p2),
               segment_point.call(eb.p1, ea.p1, ea.p2), segment_point.call(eb.p2, ea.p1, ea.p2)].min
          best = d if best.nil? || d < best
        end
      end
    end
  end
  best
end

# Spacing of every declared pair
pairs.each do |first, second|
  a = diffusions[first]['n'] + diffusions[first]['p']
  b = diffusions[second]['n'] + diffusions[second]['p']
  spacing = least_distance.call(a, b) * dbu
  $result['pairs'] << { 'nodes' => [first, second], 'spacing_um' => um(spacing) }
  if spacing < PAIR_SPACING - 1e-6
    $result['rules']['pair.space'] << format('drains of %s and %s are %.3f um apart, less than %.2f um', first, second, spacing, PAIR_SPACING)
  end
end

# Verdict, a line a rule
failed = false
RULES.each do |rule|
  found = $result['rules'][rule]
  if found.empty?
    puts "#{rule}: pass"
  else
    failed = true
    found.each { |message| puts "#{rule}: fail: #{message}" }
  end
end
$result['status'] = failed ? 'fail' : 'pass'
write_report
puts "rings #{cell}: #{failed ? 'fail' : 'pass'}"
exit(failed ? 1 : 0)

# Layout check of the OTA and the comparator: guard ring, common centroid,
# end dummies
#
# klayout -b -r layout/check.drc -rd gds=FILE [-rd groups="pair sinks ..."]
# klayout -b -r layout/check.drc -rd gds=FILE -rd cell=comparator
# One line per property with its figure; the last line says PASS or FAIL,
# and a failure exits 1.

started = Time.now
failures = []

def stop(message)
  puts "layout-check: FAIL (#{message})"
  exit(1)
end

# Read the GDS
gds = $gds.to_s
stop("no GDS given: -rd gds=FILE") if gds.empty?
stop("no GDS #{gds}") unless File.file?(gds)
source(gds)
top = source.cell_obj
stop("#{gds} has no top cell") unless top
stop("cell #{top.name} in #{gds} is empty") if top.bbox.empty?
puts "layout-check: cell #{top.name} in #{gds}"

# The cell: the OTA's PMOS pair in its n-well, or the comparator's NMOS
# pair in its p-tap ring
cell = ($cell || "ota").to_s
stop("unknown cell #{cell}; known: ota comparator") unless %w(ota comparator).include?(cell)

# Matched groups, by their channel nets
known = %w(pair sinks ncasc pcasc psrc tail)
groups = cell == "comparator" ? ["pair"] : ($groups || known.join(" ")).split
groups.each { |name| stop("unknown group #{name}; known: #{known.join(" ")}") unless known.include?(name) }

# Read layers
layers = {
  "diff" => [65, 20], "tap" => [65, 44], "nwell" => [64, 20], "poly" => [66, 20],
  "licon" => [66, 44], "li" => [67, 20], "mcon" => [67, 44], "met1" => [68, 20],
  "via1" => [68, 44], "met2" => [69, 20], "via2" => [69, 44], "met3" => [70, 20],
  "via3" => [70, 44], "met4" => [71, 20], "capm" => [89, 44], "nsdm" => [93, 44],
  "psdm" => [94, 20]
}
l = {}
layers.each { |name, (layer, datatype)| l[name] = input(layer, datatype) }
%w(diff tap nwell poly licon li nsdm psdm).each do |name|
  stop("missing layer #{name} (#{layers[name].join("/")})") if l[name].is_empty?
end
texts = { "li" => 67, "met1" => 68, "met2" => 69, "met3" => 70, "met4" => 71 }.map do |name, layer|
  [name, labels(layer, 5)]
end
stop("no labels on li to metal 4 (67/5 to 71/5)") if texts.all? { |name, text| text.is_empty? }

# Derive devices, taps and contacts
pdiff = (l["diff"] & l["nwell"]) - l["nsdm"]
ndiff = (l["diff"] - l["nwell"]) - l["psdm"]
pgate = pdiff & l["poly"]
ngate = ndiff & l["poly"]
psd = pdiff - l["poly"]
nsd = ndiff - l["poly"]
ntap = l["tap"] & l["nwell"] & l["nsdm"]
ptap = (l["tap"] & l["psdm"]) - l["nwell"]
via3_plain = l["via3"] - l["capm"]
via3_cap = l["via3"] & l["capm"]
substrate = polygon_layer

# Connect diffusion and poly up to metal 4; a via3 on a MIM top plate
# joins the plate, not metal 3
extract_devices(mos4("PMOS"), { "SD" => psd, "G" => pgate, "W" => l["nwell"],
  "tS" => psd, "tD" => psd, "tG" => l["poly"], "tW" => l["nwell"] })
extract_devices(mos4("NMOS"), { "SD" => nsd, "G" => ngate, "W" => substrate,
  "tS" => nsd, "tD" => nsd, "tG" => l["poly"], "tW" => substrate })
connect(pgate, l["poly"])
connect(ngate, l["poly"])
[l["poly"], psd, nsd, ntap, ptap].each { |layer| connect(layer, l["licon"]) }
[l["licon"], l["li"], l["mcon"], l["met1"], l["via1"], l["met2"], l["via2"], l["met3"]].each_cons(2) { |a, b| connect(a, b) }
connect(l["met3"], via3_plain)
connect(via3_plain, l["met4"])
connect(l["capm"], via3_cap)
connect(via3_cap, l["met4"])
connect(l["nwell"], ntap)
connect_global(substrate, "VSUB")
connect_global(ptap, "VSUB")
texts.each { |name, text| connect(l[name], text) }

# Fingers: class, size, nets and gate centre
Finger = Struct.new(:kind, :w, :l, :s, :g, :d, :x, :y) do
  def channel
    [s, d].sort
  end
  def dummy?
    s == g && g == d
  end
end
fingers = []
netlist.top_circuit.each_device do |device|
  nets = %w(S G D).map do |terminal|
    net = device.net_for_terminal(terminal)
    net ? net.expanded_name : "-"
  end
  centre = device.trans.disp
  fingers << Finger.new(device.device_class.name, device.parameter("W"), device.parameter("L"),
    *nets, centre.x, centre.y)
end
stop("no transistor found") if fingers.empty?

# Members of each group
pattern = {
  "pair" => [cell == "comparator" ? "NMOS" : "PMOS", lambda { |f| %w(INP INN).include?(f.g) }],
  "sinks" => ["NMOS", lambda { |f| f.channel.any? { |n| n =~ /^FOLD[PN]$/ } && f.channel.include?("VSS") }],
  "ncasc" => ["NMOS", lambda { |f| f.channel.any? { |n| n =~ /^FOLD[PN]$/ } && f.channel.any? { |n| n =~ /^OUT[PN]$/ } }],
  "pcasc" => ["PMOS", lambda { |f| f.channel.any? { |n| n =~ /^SRC[PN]$/ } && f.channel.any? { |n| n =~ /^OUT[PN]$/ } }],
  "psrc" => ["PMOS", lambda { |f| f.channel.any? { |n| n =~ /^SRC[PN]$/ } && f.channel.include?("VDD") }],
  "tail" => ["PMOS", lambda { |f| f.channel.include?("TAIL") && f.channel.include?("VDD") && !f.dummy? }]
}

# Guard rings
# A ring is closed when its layer has a hole, and it guards when that hole
# holds what it must. The gap is the least growth that gives a hole; a
# ring with no gap must also be closed on its li or metal 1.
def holds(ring, inner)
  inner.inside(ring.holes).count == inner.count
end

def gap_of(ring)
  return 0.0 unless ring.holes.is_empty?
  low = 0.0
  high = 5.0
  return nil if ring.sized(high / 2).holes.is_empty?
  12.times do
    middle = (low + high) / 2
    ring.sized(middle / 2).holes.is_empty? ? low = middle : high = middle
  end
  high
end

# One ring's line: missing, closed or open with its gap, and whether it
# holds what it guards on its tap and on its li or metal 1
def ring_report(name, ring, inner, what, conductors, failures)
  if ring.is_empty?
    failures << "guard ring"
    return "#{name} ring missing"
  end
  gap = gap_of(ring)
  conductor = conductors.any? { |layer| holds(layer.interacting(ring), inner) }
  guards = gap == 0.0 && holds(ring, inner)
  failures << "guard ring" unless guards && conductor
  gap_text = gap.nil? ? "open by more than 5 um" : gap == 0.0 ? "closed" : "open, gap #{"%.3f" % gap} um"
  "#{name} ring #{gap_text}, #{guards ? "holds the #{what}" : "does not hold the #{what}"}" +
    (conductor ? "" : ", its li and metal 1 open")
end

# Common centroid
# Area-weighted centre of the gate polygons of each input
def centroid(region, dbu)
  area = x = y = 0.0
  region.data.each do |polygon|
    points = polygon.each_point_hull.to_a
    points.zip(points.rotate).each do |p, q|
      cross = p.x.to_f * q.y - q.x.to_f * p.y
      area += cross
      x += (p.x + q.x) * cross
      y += (p.y + q.y) * cross
    end
  end
  RBA::DPoint::new(x / (3 * area) * dbu, y / (3 * area) * dbu)
end

# The centroids' line; they must lie within 0.1 um in x and in y
def centroid_report(inp_gates, inn_gates, dbu, failures)
  inp = centroid(inp_gates, dbu)
  inn = centroid(inn_gates, dbu)
  dx = (inp.x - inn.x).abs
  dy = (inp.y - inn.y).abs
  failures << "centroid" if dx > 0.1 || dy > 0.1
  "centroid: INP #{"%.3f, %.3f" % [inp.x, inp.y]}, INN #{"%.3f, %.3f" % [inn.x, inn.y]}, " +
    "apart by #{"%.4f" % dx} um in x and #{"%.4f" % dy} um in y (at most 0.1)"
end

if cell == "ota"
  # Find the pair and its well
  inputs = pgate.nets("INP") | pgate.nets("INN")
  stop("no gate on INP or INN") if inputs.is_empty?
  well = l["nwell"].interacting(inputs)
  gates = pgate & well
  box = well.data.bbox.to_dtype(dbu)
  puts "layout-check: pair well #{box}, #{inputs.count} input gates, #{gates.count} gates in the well"

  n_ring = ntap & well
  p_ring = ptap.interacting(well.sized(10.0))
  ring_text = [["n-tap", n_ring, gates, "gates in the well"], ["p-tap", p_ring, well, "pair's well"]].map do |name, ring, inner, what|
    ring_report(name, ring, inner, what, [l["li"], l["met1"]], failures)
  end
  puts "guard ring: #{ring_text.join("; ")}; the n-tap hole holds #{gates.inside(n_ring.holes).count} of #{gates.count} gates in the well"

  inp_gates = pgate.nets("INP") & well
  inn_gates = pgate.nets("INN") & well
  stop("no INP gate in the pair's well") if inp_gates.is_empty?
  stop("no INN gate in the pair's well") if inn_gates.is_empty?
  puts centroid_report(inp_gates, inn_gates, dbu, failures)

  # Pair rows, their first and last gate centres
  in_well = fingers.select do |f|
    f.kind == "PMOS" && well.data.bbox.contains?(RBA::Point::new((f.x / dbu).round, (f.y / dbu).round))
  end
  spans = in_well.group_by { |f| f.y.round(3) }.sort.map do |y, row|
    "y #{"%.3f" % y} from x #{"%.3f" % row.map(&:x).min} to #{"%.3f" % row.map(&:x).max}"
  end
  puts "pair rows: #{spans.join("; ")}"

  # Pair well: every gate is an input or a dummy
  strays = in_well.reject { |f| pattern["pair"][1].call(f) || f.dummy? }
  stop("cannot place the #{strays[0].kind} at #{"%.3f, %.3f" % [strays[0].x, strays[0].y]} in the pair's well in a row: neither an input nor a dummy") unless strays.empty?
else
  # The comparator's pair and the p-tap ring around it
  inputs = ngate.nets("INP") | ngate.nets("INN")
  stop("no NMOS gate on INP or INN") if inputs.is_empty?
  ring = ptap.interacting(inputs.sized(3.0))
  ring_text = ring_report("p-tap", ring, inputs, "#{inputs.count} input gates", [l["li"], l["met1"]], failures)
  puts "guard ring: #{ring_text}"

  puts centroid_report(ngate.nets("INP"), ngate.nets("INN"), dbu, failures)
end

# End dummies
# A row is the fingers of one kind at one height. The fingers next to a
# group's outermost members must be dummies of the same size, with no tap
# between them, so that they stand in the same ring.
tap_all = l["tap"].data
rows_checked = []
groups.each do |name|
  kind, test = pattern[name]
  members = fingers.select { |f| f.kind == kind && test.call(f) }
  stop("no device of group #{name}") if members.empty?
  members.group_by { |f| f.y.round(3) }.sort.each do |y, row_members|
    row = fingers.select { |f| f.kind == kind && f.y.round(3) == y }.sort_by(&:x)
    first = row.index(row_members.min_by(&:x))
    last = row.index(row_members.max_by(&:x))
    inside = row[first..last].reject { |f| row_members.include?(f) || f.dummy? }
    unless inside.empty?
      failures << "dummies"
      puts "dummies: #{name} row at y #{"%.3f" % y} holds a foreign device at x #{"%.3f" % inside[0].x}"
    end
    ends = [[row[first], first > 0 ? row[first - 1] : nil], [row[last], last + 1 < row.size ? row[last + 1] : nil]]
    missing = ends.each_with_index.map do |(member, neighbour), side|
      where = side == 0 ? "left" : "right"
      if neighbour.nil?
        "#{where}: none"
      elsif !neighbour.dummy?
        "#{where}: not a dummy"
      elsif (neighbour.w - member.w).abs > 0.001 || (neighbour.l - member.l).abs > 0.001
        "#{where}: #{"%.3f/%.3f" % [neighbour.w, neighbour.l]} against #{"%.3f/%.3f" % [member.w, member.l]}"
      else
        span = RBA::Box::new((([member.x, neighbour.x].min) / dbu).round, (y / dbu).round,
          (([member.x, neighbour.x].max) / dbu).round, (y / dbu).round + 1)
        (tap_all & RBA::Region::new(span)).is_empty? ? nil : "#{where}: across a tap"
      end
    end.compact
    failures << "dummies" unless missing.empty?
    rows_checked << "#{name} y #{"%.3f" % y} (#{row_members.size}#{missing.empty? ? "" : "; end dummy #{missing.join(", ")}"})"
  end
end
puts "dummies: #{rows_checked.size} rows checked: #{rows_checked.join(", ")}"

verdict = failures.empty? ? "PASS" : "FAIL (#{failures.uniq.join(", ")})"
puts "layout-check: #{verdict} in #{"%.2f" % (Time.now - started)} s"
exit(1) unless failures.empty?

# Olidec layout rule check

# Usage: klayout -b -r layout/rule_check.drc -rd gds=FILE -rd report=FILE ?-rd top=CELL? ?-rd labels=FILE?
# The check measures two groups of the IHP SG13G2 layout rules on one cell (olidec_core by
# default) and writes every marker to a KLayout report database, one category a rule.
# LU.b marks each piece of N+ active outside an NWell that lies more than 20 um from a
# substrate tie. M1.e, M1.f, M2.e to M5.f and TM2.bR mark each space that is too small
# beside a wide line. Layer numbers and derived layers follow the kit's own rule deck.

$stdout.sync = true

# Take the options
gds = $gds.to_s
report_path = $report.to_s
top = ($top || "olidec_core").to_s
raise "no GDS file given (-rd gds=FILE)" if gds.empty?
raise "no report file given (-rd report=FILE)" if report_path.empty?
raise "no GDS file #{gds}" unless File.file?(gds)
raise "cannot read #{gds}" unless File.readable?(gds)

# Read the layout
puts "rule_check: reading #{gds}, cell #{top}"
begin
  source(gds, top)
rescue => error
  raise "cannot check cell #{top} of #{gds}: #{error.message}"
end
report("Olidec rule check of #{top}", report_path)

# Write the top cell's labels, for the driver's port check
labels_path = $labels.to_s
unless labels_path.empty?
  texts = []
  layout = source.layout
  layout.layer_indexes.each do |index|
    source.cell_obj.shapes(index).each { |shape| texts << shape.text_string if shape.is_text? }
  end
  File.write(labels_path, texts.uniq.sort.join("\n") + "\n")
  puts "rule_check: #{texts.uniq.size} labels in #{top} written to #{labels_path}"
end
flat
threads(1)
verbose(false)

# Kit layers
activ = input(1, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
ind = input(27, 0)
nwell = input(31, 0)
pwell_block = input(46, 21)
digisub = input(60, 0)

# LU.b tie reach
# Form the p-well, N+ and substrate ties as the kit's deck does
lu_b_reach = 20.0
digisub_gap = digisub.not(digisub.sized(-dbu))
pwell = extent.not(pwell_block).not(nwell).not(digisub_gap)
n_active = activ.not(psd.join(nsd_block)).and(pwell)
ties = activ.and(psd).and(pwell)

# Grow the ties by a polygon of 256 corners on the 20 um circle
# The reach then differs from 20 um by 1.5 nm at most. The kit's deck grows the ties in
# octagon steps instead, which reach nearly 21.7 um toward the octagon's corners.
radius = (lu_b_reach / dbu).round
circle = RBA::Polygon.ellipse(RBA::Box.new(-radius, -radius, radius, radius), 256)
reach = DRC::DRCLayer.new(self, ties.data.minkowski_sum(circle))

# Mark each N+ piece out of reach
lu_b = n_active.not(reach)
puts "rule_check: LU.b finds #{n_active.count} N+ areas outside NWell and #{ties.count} substrate ties, " \
     "and marks #{lu_b.count} N+ pieces beyond #{lu_b_reach} um"
lu_b.output("LU.b", "N+ active outside NWell more than #{lu_b_reach} um from a substrate tie")

# Wide-line spacing
# List each rule as name, layer, least space, width and parallel run
wide_rules = [
  ["M1.e", 8, 0.22, 0.3, 1.0],
  ["M1.f", 8, 0.6, 10.0, 10.0],
  ["M2.e", 10, 0.24, 0.39, 1.0],
  ["M2.f", 10, 0.6, 10.0, 10.0],
  ["M3.e", 30, 0.24, 0.39, 1.0],
  ["M3.f", 30, 0.6, 10.0, 10.0],
  ["M4.e", 50, 0.24, 0.39, 1.0],
  ["M4.f", 50, 0.6, 10.0, 10.0],
  ["M5.e", 67, 0.24, 0.39, 1.0],
  ["M5.f", 67, 0.6, 10.0, 10.0],
  ["TM2.bR", 134, 5.0, 5.0, 50.0]
]

wide_rules.each do |name, layer, space, width, run|
  lines = input(layer, 0)

  # Keep the parts wider than the width limit
  # TopMetal2 inside an inductor mark is not checked, as in the kit's deck.
  source_lines = name == "TM2.bR" ? lines.not(ind) : lines
  wide = source_lines.sized(-width / 2).sized(width / 2)
  rest = lines.not(wide)

  # Check the wide parts apart from the rest
  # In a two-layer check of the lines against their own wide parts, each wide line shields
  # the copy of itself, so a gap between two wide lines goes unmarked. The kit's deck has
  # such gaps. Checking wide against wide and wide against the rest marks each gap once.
  limits = projection_limits(run + dbu, nil)
  markers = wide.space(space, projection, limits)
  markers += wide.sep(rest, space, projection, limits)
  puts "rule_check: #{name} marks #{markers.count} spaces under #{space} um beside lines wider than " \
       "#{width} um over runs above #{run} um"
  markers.output(name, "Space under #{space} um beside a line wider than #{width} um over a run above #{run} um")
end

puts "rule_check: writing #{report_path}"

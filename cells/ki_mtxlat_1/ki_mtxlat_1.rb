# encoding: utf-8

# usage: klayout -zz -r cells/ki_mtxlat_1/ki_mtxlat_1.rb -rd out=build/gds

require_relative "../../layout/columns"

NAME = "ki_mtxlat_1"
WIDTH = 40.80
ORIGIN = 400
NARROW_N = 420
NARROW_P = 640
WIDE_N = 640
WIDE_P = 1120
FEED = 300
# empty columns after each C-element pair and after the ISST, which give the
# router room: with none after the pairs the nets take three times as long to
# part, and with none at all they still share nodes after 200 rounds
PAIR_GAP = 1
ISST_GAP = 2

layout, top = Row.start(NAME, WIDTH)
sheet = Columns::Sheet.new(layout, top, ORIGIN)
n_top = Row::NMOS_BOTTOM + NARROW_N
p_top = Row::PMOS_BOTTOM + NARROW_P
low = [0, 1, 2]
high = [3, 4, 5]
below_top = (0..5).to_a

crossing = ->(net, column, rows) { sheet.crossing(net, column, rows, n_top, p_top) }
split = ->(lower, upper, column) { sheet.split(lower, upper, column, n_top, p_top) }
rails = ->(column) { sheet.rails(column, p_top) }
chain = ->(column, number) { sheet.gate_chain(column, "GATE", "gate_b#{number}", "gate_bb#{number}", NARROW_N, NARROW_P) }

# two transmission gates per chain: in each half the NMOS of the feedback
# gate and the PMOS of the input gate share one poly column (gate_b), and
# the other two share the next (gate_bb)
gates = lambda do |column, number, nodes|
  nodes.each_with_index do |(stored, fed), half|
    left = column + 6 * half
    sheet.transistors(left, [NARROW_N, NARROW_N], [NARROW_P, NARROW_P])
    split.call(fed, "d_b", left)
    crossing.call(stored, left + 2, below_top)
    split.call("d_b", fed, left + 4)
    sheet.gate_top("gate_b#{number}", left + 1, p_top)
    sheet.gate_top("gate_bb#{number}", left + 3, p_top)
  end
end

# C-elements: the input next to the rail is contacted in the gap, the one
# next to the output above the PMOS
celement = lambda do |column, output, first, second, mirrored|
  sheet.transistors(column, [NARROW_N, NARROW_N], [NARROW_P, NARROW_P])
  ends = mirrored ? [column + 4, column] : [column, column + 4]
  gates = mirrored ? [column + 3, column + 1] : [column + 1, column + 3]
  rails.call(ends[0])
  sheet.stub(column + 2, :nmos)
  crossing.call(output, ends[1], below_top)
  sheet.gate_gap(first, gates[0], n_top)
  sheet.gate_top(second, gates[1], p_top)
end

pair = lambda do |column, left, right|
  celement.call(column, *left, true)
  celement.call(column + 4, *right, false)
end

# GATE pin at the left end; the router takes GATE from the first chain's
# contact above the PMOS
sheet.end_pin("GATE", 3)
chain.call(2, 1)

# D inverter: its gate turns back over the rail column to the D pin
data = 10
sheet.input_inverter("D", data, "d_b", WIDE_N, WIDE_P)

at = data + 4
gates.call(at, 1, [%w[a1 e1], %w[a2 e2]])
at += 12
chain.call(at, 2)
at += 8
gates.call(at, 2, [%w[a3 e3], %w[a4 e4]])
at += 12

# ISST (b4 from a2 and a4): main stacks, then the feedback pair on 0.30 um
# devices, whose last region is VDD for the NMOS and VSS for the PMOS and so
# runs on to straps of its own on either side
isst = at
sheet.transistors(isst, [NARROW_N, NARROW_N], [NARROW_P, NARROW_P])
crossing.call("b4", isst, below_top)
sheet.gate_top("a4", isst + 1, p_top)
sheet.strip("stack_n", isst + 2, [0, 1], Row::NMOS_BOTTOM, n_top)
sheet.strip("stack_p", isst + 2, [4, 5], Row::PMOS_BOTTOM, p_top)
sheet.gate_gap("a2", isst + 3, n_top)
rails.call(isst + 4)
feed_n_top = Row::NMOS_BOTTOM + FEED
feed_p_top = Row::PMOS_BOTTOM + FEED
sheet.transistors(isst + 6, [FEED, FEED], [FEED, FEED])
split.call("stack_n", "stack_p", isst + 6)
[isst + 6, isst + 8].each { |column| %i[nmos pmos].each { |kind| sheet.stub(column, kind) } }
sheet.stub(isst + 10, :pmos)
sheet.box(:metal1, sheet.x(isst + 10) - Columns::STRIP, Row::NMOS_BOTTOM, sheet.x(isst + 12) + Columns::STRIP, feed_n_top)
sheet.gate_top("a4", isst + 7, feed_p_top)
sheet.gate_gap("b4", isst + 9, feed_n_top)
sheet.widen(:nmos, isst + 10, isst + 12, FEED)
sheet.widen(:pmos, isst + 10, isst + 14, FEED)
sheet.around(:metal1, isst + 12, Columns::STRIP, feed_n_top, Row::HEIGHT)
sheet.around(:metal1, isst + 14, Columns::STRIP, 0, Row::PMOS_BOTTOM)
at = isst + 16 + ISST_GAP

# matrix C-elements in the order of the row separation
[[%w[b3 a1 a2], %w[b2 a3 a4]], [%w[b1 a1 a3], %w[c4 b1 b3]], [%w[c2 b1 b4], %w[c3 b2 b4]],
 [%w[c1 b2 b3], %w[e4 d3 d4]], [%w[e2 d1 d4], %w[d4 c2 c4]], [%w[e3 d2 d3], %w[e1 d1 d2]],
 [%w[d3 c3 c4], %w[d2 c1 c3]]].each do |left, right|
  pair.call(at, left, right)
  at += 10 + PAIR_GAP
end
celement.call(at, "d1", "c1", "c2", false)
at += 6

# Q C-element on e1 (outer inputs) and e3 (inner)
out = at
sheet.output_celement(out, "e1", "e3", "Q", WIDE_N, WIDE_P)

sheet.finish(NAME, WIDTH, out + 10, $out || "build/gds")

# encoding: utf-8

# usage: klayout -zz -r cells/ki_dicelat_1/ki_dicelat_1.rb -rd out=build/gds

require_relative "../../layout/columns"

NAME = "ki_dicelat_1"
WIDTH = 21.12
ORIGIN = 400
CHAIN_N = 420
CHAIN_P = 640
WIDE_N = 640
WIDE_P = 1120
CORE = 300
# empty columns between the blocks of the second and fourth GATE chains, which
# keep their drains more than 1.5 um apart
SPACER = 2

layout, top = Row.start(NAME, WIDTH)
sheet = Columns::Sheet.new(layout, top, ORIGIN)
core_n_top = Row::NMOS_BOTTOM + CORE
core_p_top = Row::PMOS_BOTTOM + CORE
gate_n_top = Row::NMOS_BOTTOM + WIDE_N
gate_p_top = Row::PMOS_BOTTOM + WIDE_N

chain = ->(column, number) { sheet.gate_chain(column, "GATE", "gate_b#{number}", "gate_bb#{number}", CHAIN_N, CHAIN_P) }

# two transmission gates on one data net, each with its own chain: the NMOS
# and PMOS of a gate take different gate nets, so each gate column is split,
# and the regions beside it offer their NMOS and PMOS parts apart
gates = lambda do |column, data, pairs|
  sheet.chain(:nmos, column, [WIDE_N, WIDE_N])
  sheet.chain(:pmos, column, [WIDE_N, WIDE_N])
  (first, first_number), (second, second_number) = pairs
  [[first, column], [data, column + 2], [second, column + 4]].each do |net, region|
    sheet.split(net, net, region, gate_n_top, gate_p_top, low: [0, 1], high: [4, 5])
  end
  sheet.split_gate("gate_bb#{first_number}", "gate_b#{first_number}", column + 1, gate_n_top, gate_p_top)
  sheet.split_gate("gate_bb#{second_number}", "gate_b#{second_number}", column + 3, gate_n_top, gate_p_top)
end

# two gate columns of the DICE core on a shared rail: each column drives the
# NMOS of one node and the PMOS of the node two along, so its drain column
# carries one net on the NMOS and another on the PMOS
core = lambda do |column, (left_gate, left_n, left_p), (right_gate, right_n, right_p)|
  sheet.transistors(column, [CORE, CORE], [CORE, CORE])
  sheet.rails(column + 2, core_p_top)
  [[left_n, left_p, column], [right_n, right_p, column + 4]].each do |lower, upper, region|
    sheet.split(lower, upper, region, core_n_top, core_p_top, low: [0, 1], high: [4, 5])
    %i[nmos pmos].each { |kind| sheet.stub(region, kind) }
  end
  sheet.gate_gap(left_gate, column + 1, core_n_top)
  sheet.gate_gap(right_gate, column + 3, core_n_top)
end

# GATE pin at the left end; the router takes GATE from the first chain's
# contact above the PMOS
sheet.end_pin("GATE", 3)
chain.call(2, 1)

# D inverter, whose gate turns back over its rail column to the D pin, and
# the second one, whose gate turns back to a contact for the router
data = 10
sheet.input_inverter("D", data, "d_b", WIDE_N, WIDE_P)
sheet.turned_inverter(data + 4, "d_bb", WIDE_N, WIDE_P)
sheet.gate_gap("d_b", data + 4, Row::NMOS_BOTTOM + WIDE_N, reach: data + 5)

at = data + 8
gates.call(at, "d_bb", [["x1", 1], ["x3", 3]])
at += 6
chain.call(at, 3)
at += 8
core.call(at, %w[x2 x1 x3], %w[x4 x3 x1])
at += 6
core.call(at, %w[x3 x2 x4], %w[x1 x4 x2])
at += 6
chain.call(at, 2)
at += 8 + SPACER
gates.call(at, "d_b", [["x2", 2], ["x4", 4]])
at += 6 + SPACER
chain.call(at, 4)
at += 8

# Q C-element on x2 (outer inputs) and x4 (inner)
out = at
sheet.output_celement(out, "x2", "x4", "Q", WIDE_N, WIDE_P)

sheet.finish(NAME, WIDTH, out + 10, $out || "build/gds")

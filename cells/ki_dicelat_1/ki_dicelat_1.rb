# encoding: utf-8

# usage: klayout -zz -r cells/ki_dicelat_1/ki_dicelat_1.rb -rd out=build/gds

require_relative "../../layout/row"
require_relative "../../layout/devices"

NAME = "ki_dicelat_1"
WIDTH = 12.48
WIDE_N = 640
WIDE_P = 1120
NARROW = 300

layout, top = Row.start(NAME, WIDTH)

l = ->(name) { Row.layer(layout, name) }
box = ->(name, *corners) { Row.box(top, l[name], *corners) }
via = ->(x, y, metal1, metal2) { Row.via1(layout, top, x, y, metal1, metal2) }
contact = ->(x, y) { Row.poly_contact(layout, top, x, y) }
nmos = ->(w) { Devices.mos(layout, :nmos, w, 130) }
pmos = ->(w) { Devices.mos(layout, :pmos, w, 130) }
place = ->(devices, x, y) { Devices.chain(top, devices, x, y) }

nmos_bottom = Row::NMOS_BOTTOM
pmos_bottom = Row::PMOS_BOTTOM
wide_n_top = nmos_bottom + WIDE_N
wide_p_top = pmos_bottom + WIDE_P
tg_p_top = pmos_bottom + WIDE_N
narrow_n_top = nmos_bottom + NARROW
narrow_p_top = pmos_bottom + NARROW
rail_bottom = Row::RAIL_WIDTH / 2
rail_top = Row::HEIGHT - Row::RAIL_WIDTH / 2
strip = ->(range) { [range[0] + 70, range[0] + 230] }
centre = ->(range) { Devices.centre(range) }

# columns, left to right: D pair, GATE pair, the transmission gates writing
# d_bb and d_b, the DICE core as four cross-coupled columns, output inverter.
# Each core column holds the NMOS of one node and the PMOS of the next, so
# the gates that cross between nodes stay inside the column and its
# neighbours.
d_left = 695
gate_left = 2615
tbb_left = 4145
tb_left = 5925
core_left = 7455
core_pitch = 1020
out_left = core_left + 4 * core_pitch

d_n = place.call([nmos[WIDE_N], nmos[WIDE_N]], d_left, nmos_bottom)
d_p = place.call([pmos[WIDE_P], pmos[WIDE_P]], d_left, pmos_bottom)
gate_n = place.call([nmos[WIDE_N], nmos[WIDE_N]], gate_left, nmos_bottom)
gate_p = place.call([pmos[WIDE_P], pmos[WIDE_P]], gate_left, pmos_bottom)
tbb_n = place.call([nmos[WIDE_N], nmos[WIDE_N]], tbb_left, nmos_bottom)
tbb_p = place.call([pmos[WIDE_N], pmos[WIDE_N]], tbb_left, pmos_bottom)
tb_n = place.call([nmos[WIDE_N], nmos[WIDE_N]], tb_left, nmos_bottom)
tb_p = place.call([pmos[WIDE_N], pmos[WIDE_N]], tb_left, pmos_bottom)
core_n = (0...4).map { |i| place.call([nmos[NARROW]], core_left + i * core_pitch, nmos_bottom)[0] }
core_p = (0...4).map { |i| place.call([pmos[NARROW]], core_left + i * core_pitch, pmos_bottom)[0] }
out_n = place.call([nmos[WIDE_N]], out_left, nmos_bottom)
out_p = place.call([pmos[WIDE_P]], out_left, pmos_bottom)
raise "PMOS strip passes the pSD edge" if wide_p_top > Row::PMOS_TOP_LIMIT

bottom = d_n + gate_n + tbb_n + tb_n + core_n + out_n
upper = d_p + gate_p + tbb_p + tb_p + core_p + out_p
bottom.zip(upper).each do |n, p|
  raise "gate columns of #{NAME} do not line up" unless n.gate == p.gate
end

# regions and gates
d_b_end, d_rail, d_bb_end = d_n[0].left, d_n[0].right, d_n[1].right
gate_b_end, gate_rail, gate_bb_end = gate_n[0].left, gate_n[0].right, gate_n[1].right
tbb_x1, tbb_d, tbb_x3 = tbb_n[0].left, tbb_n[0].right, tbb_n[1].right
tb_x4, tb_d, tb_x2 = tb_n[0].left, tb_n[0].right, tb_n[1].right
gate_d, gate_d_b = d_n[0].gate, d_n[1].gate
gate_gate, gate_gate_b = gate_n[0].gate, gate_n[1].gate
gate_q = out_n[0].gate

# a vertical strip from the NMOS to the PMOS region of one node
over = ->(name, range, low, high) { box.call(name, strip[range][0], low, strip[range][1], high) }
vertical = ->(range) { over.call(:metal1, range, wide_n_top, pmos_bottom) }
rails = lambda do |range, p_top|
  over.call(:metal1, range, rail_bottom, nmos_bottom)
  over.call(:metal1, range, p_top, rail_top)
end

# inverter gates cross the gap as one column
[gate_d, gate_d_b, gate_gate, gate_gate_b, gate_q].each do |range|
  box.call(:gatpoly, range[0], nmos_bottom + 75, range[1], pmos_bottom + 75)
end

# input pairs: the pin drives the first inverter, whose output crosses the
# gap to the second inverter's gate
pair = lambda do |name, rail, first_end, second_end, gate, pad_left, contact_x|
  rails.call(rail, wide_p_top)
  vertical.call(first_end)
  vertical.call(second_end)
  contact.call(contact_x, 1680)
  box.call(:gatpoly, contact_x + 70, 1620, gate[1], 1750)
  Row.pin(layout, top, name, RBA::Box.new(pad_left, 1465, pad_left + 210, 1895))
  x = gate[1] + 330
  contact.call(x, 1430)
  box.call(:metal1, strip[first_end][0], 1300, x + 80, 1460)
  box.call(:metal1, x - 80, 1300, x + 80, 1560)
end
pair.call("D", d_rail, d_b_end, d_bb_end, gate_d, 375, 470)
pair.call("GATE", gate_rail, gate_b_end, gate_bb_end, gate_gate, 2295, 2395)

# gate_bb and gate_b reach the transmission gates as poly lines in the gap,
# gate_bb through a contact under its strip, gate_b as I1's own gate
gbb_x = gate_bb_end[0] + 290
contact.call(gbb_x, 1340)
box.call(:metal1, strip[gate_bb_end][0], 1260, gbb_x + 80, 1420)
box.call(:metal1, gbb_x - 80, 1210, gbb_x + 80, 1470)
tg_gates = tbb_n.map(&:gate) + tb_n.map(&:gate)
box.call(:gatpoly, gbb_x - 150, 1190, tg_gates.last[1], 1320)
box.call(:gatpoly, gate_gate_b[0], 1860, tg_gates.last[1], 1990)

# transmission gate strips
[tbb_x1, tbb_d, tbb_x3, tb_x4, tb_d, tb_x2].each { |range| vertical.call(range) }

# core columns: PMOS source strip to VDD on the right, NMOS source to VSS on the left
core_origin = ->(i) { core_left + i * core_pitch }
4.times do |i|
  over.call(:metal1, core_n[i].left, rail_bottom, nmos_bottom)
  over.call(:metal1, core_p[i].right, narrow_p_top, rail_top)
end

# x2 runs on in diffusion from the last transmission gate to the first column
box.call(:activ, tb_x2[1], pmos_bottom, core_left, narrow_p_top)
box.call(:metal1, core_left - 5, pmos_bottom, core_left + 305, narrow_p_top)

# between two core columns the node is the left column's NMOS drain and the
# right column's PMOS drain. The right column's NMOS gate and the left
# column's PMOS gate both belong to that node, so each reaches over the gap
# on a poly tab to a contact beside the node's strips.
3.times do |i|
  origin = core_origin[i]
  contact.call(origin + 800, 1040)
  box.call(:gatpoly, origin + 950, 890, origin + 1490, 1020)
  contact.call(origin + 1030, 1830)
  box.call(:gatpoly, origin + 340, 1850, origin + 880, 1980)
  box.call(:metal1, origin + 580, narrow_n_top, origin + 740, 960)
  box.call(:metal1, origin + 580, 960, origin + 1020, 1120)
  box.call(:metal1, origin + 860, 1120, origin + 1020, 1910)
  box.call(:metal1, origin + 860, 1750, origin + 1250, 1910)
  box.call(:metal1, origin + 1090, 1910, origin + 1250, pmos_bottom)
end

# x2 closes the ring of core columns as a poly line through the gap, from
# the transmission gate strip on the left to the output inverter's gate
band_low = 1370
band_high = 1500
x2_x = tb_x2[0] + 290
contact.call(x2_x, 1435)
box.call(:metal1, x2_x - 130, 1355, x2_x + 130, 1515)
box.call(:gatpoly, x2_x - 150, band_low, gate_q[1], band_high)
first = core_origin[0]
box.call(:gatpoly, first + 340, 960, first + 470, band_low)
last = core_origin[3]
box.call(:gatpoly, last + 340, band_high, last + 470, 1880)
box.call(:gatpoly, last + 470, band_low, last + 510, 1585)
contact.call(last + 660, 1435)
box.call(:metal1, last + 580, narrow_n_top, last + 740, 1565)

# x1, x4 and x3 leave the core above the PMOS strip: x1 on Metal1 from a
# contact on the first column, x4 and x3 as poly lines from the gates of the
# second and third columns, which pass under the VDD straps
contact.call(first + 270, 2620)
box.call(:gatpoly, first + 120, 2470, first + 470, 2770)
box.call(:metal1, first + 140, 2540, first + 400, 2700)
box.call(:metal1, first + 140, 2700, first + 300, 3340)
box.call(:metal1, strip[tbb_x1][0], 3180, first + 300, 3340)
over.call(:metal1, tbb_x1, tg_p_top, 3340)

second = core_origin[1]
box.call(:gatpoly, second + 340, 2540, second + 470, 3190)
box.call(:gatpoly, tb_x4[0] - 140, 3060, second + 470, 3190)
contact.call(tb_x4[0] + 10, 2920)
over.call(:metal1, tb_x4, tg_p_top, 2840)
box.call(:metal1, tb_x4[0] - 120, 2840, strip[tb_x4][1], 3000)

third = core_origin[2]
box.call(:gatpoly, third + 340, 2540, third + 470, 3500)
box.call(:gatpoly, tbb_x3[0] + 140, 3370, third + 470, 3500)
box.call(:gatpoly, tbb_x3[0] + 140, 3070, tbb_x3[0] + 270, 3370)
contact.call(tbb_x3[0] + 290, 2920)
over.call(:metal1, tbb_x3, tg_p_top, 2840)
box.call(:metal1, strip[tbb_x3][0], 2840, tbb_x3[0] + 420, 3000)

# d_b and d_bb cross the GATE pair on Metal2 to the middle strips of their
# transmission gates, because the gap has no room left for them
d_b_via = [centre[d_b_end], 2640]
d_bb_via = [centre[d_bb_end], 2230]
tb_via = [centre[tb_d], 2640]
tbb_via = [centre[tbb_d], 2230]
[d_b_via, tb_via, d_bb_via, tbb_via].each { |x, y| via.call(x, y, :vertical, :horizontal) }
box.call(:metal2, d_b_via[0] - 145, 2540, tb_via[0] + 145, 2740)
box.call(:metal2, d_bb_via[0] - 145, 2130, tbb_via[0] + 145, 2330)

# output inverter
out_rail = out_n[0].left
over.call(:metal1, out_rail, rail_bottom, nmos_bottom)
over.call(:metal1, out_rail, wide_p_top, rail_top)
vertical.call(out_n[0].right)
Row.pin(layout, top, "Q", RBA::Box.new(out_left + 360, 1535, strip[out_n[0].right][1], 1825))

Devices.name_variants(layout, top, bottom + upper)

Row.write(layout, top, $out || "build/gds")

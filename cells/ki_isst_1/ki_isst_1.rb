# encoding: utf-8

# usage: klayout -zz -r cells/ki_isst_1/ki_isst_1.rb -rd out=build/gds

require_relative "../../layout/row"
require_relative "../../layout/devices"

NAME = "ki_isst_1"
WIDTH = 5.28
LEFT = 310
GAP = 210
WIDE_N = 640
WIDE_P = 1120
NARROW = 300

# A 0.30 um gate beside a wider device's diffusion sits 40 nm from its edge,
# under Gat.d (70 nm), so the core devices meet the stack device on a region
# widened by 340 nm, which also keeps the two contact columns 180 nm apart.
WIDENED = 340

layout, top = Row.start(NAME, WIDTH)

l = ->(name) { Row.layer(layout, name) }
box = ->(name, *corners) { Row.box(top, l[name], *corners) }
via = ->(x, y, metal1, metal2) { Row.via1(layout, top, x, y, metal1, metal2) }
nmos = ->(w, length = 130) { Devices.mos(layout, :nmos, w, length) }
pmos = ->(w, length = 130) { Devices.mos(layout, :pmos, w, length) }

# transistors: input A, split core, stack B with keeper and output inverter
input_n = Devices.chain(top, [nmos[WIDE_N]], LEFT, Row::NMOS_BOTTOM)
input_p = Devices.chain(top, [pmos[WIDE_P]], LEFT, Row::PMOS_BOTTOM)
core_left = input_n[0].right[1] + GAP
core_n = Devices.chain(top, [nmos[NARROW], nmos[NARROW]], core_left, Row::NMOS_BOTTOM)
core_p = Devices.chain(top, [pmos[NARROW], pmos[NARROW]], core_left, Row::PMOS_BOTTOM)
stack_left = core_n[1].right[0] + WIDENED
stack_n = Devices.chain(top, [nmos[WIDE_N], nmos[150, 500], nmos[WIDE_N]], stack_left, Row::NMOS_BOTTOM)
stack_p = Devices.chain(top, [pmos[WIDE_P], pmos[150, 500], pmos[WIDE_P]], stack_left, Row::PMOS_BOTTOM)

nmos_top = Row::NMOS_BOTTOM + WIDE_N
pmos_top = Row::PMOS_BOTTOM + WIDE_P
narrow_n_top = Row::NMOS_BOTTOM + NARROW
narrow_p_top = Row::PMOS_BOTTOM + NARROW
raise "PMOS strip passes the pSD edge" if pmos_top > Row::PMOS_TOP_LIMIT

bottom = input_n + core_n + stack_n
upper = input_p + core_p + stack_p
bottom.zip(upper).each do |n, p|
  raise "gate columns of #{NAME} do not line up" unless n.gate == p.gate
end

# diffusion across the widened region
[Row::NMOS_BOTTOM, Row::PMOS_BOTTOM].each do |y|
  box.call(:activ, core_n[1].right[1], y, stack_left, y + NARROW)
end

# diffusion strips, left to right
strip = ->(range) { [range[0] + 70, range[0] + 230] }
centre = ->(range) { Devices.centre(range) }
rail_a = strip[input_n[0].left]
stack_a = strip[input_n[0].right]
cross = strip[core_n[0].left]
feed = strip[core_n[0].right]
stack_core = strip[core_n[1].right]
stack_main = strip[stack_n[0].left]
core = strip[stack_n[0].right]
rail_main = strip[stack_n[2].left]
out = strip[stack_n[2].right]

gate_a = input_n[0].gate
gate_feedback = core_n[0].gate
gate_b1 = core_n[1].gate
gate_b2 = stack_n[0].gate
gate_keeper = stack_n[1].gate
gate_out = stack_n[2].gate

# gate columns across the gap
bottom.each do |n|
  box.call(:gatpoly, n.gate[0], Row::NMOS_BOTTOM + 75, n.gate[1], Row::PMOS_BOTTOM + 75)
end

# rails to the source strips
[rail_a, rail_main].each do |left, right|
  box.call(:metal1, left, Row::RAIL_WIDTH / 2, right, Row::NMOS_BOTTOM)
  box.call(:metal1, left, pmos_top, right, Row::HEIGHT - Row::RAIL_WIDTH / 2)
end

# tracks in the gap, the floor one only above the narrow NMOS
floor = narrow_n_top + Row::METAL1_MIN_SPACE + 80
low = 1380
high = 1720
half = 80
contact = Row::CONTACT

# narrow strips grow to the Metal1 minimum area (M1.d)
[feed, cross].each do |left, right|
  [Row::NMOS_BOTTOM, Row::PMOS_BOTTOM].each do |y|
    box.call(:metal1, left - 75, y, right + 75, y + NARROW)
  end
end

# input A: contact on a tab away from the stack strip, pad on a track
a_y = 4 * Row::TRACK_Y
a_x = gate_a[1] - 150
Row.poly_contact(layout, top, a_x, a_y)
window = Row.via_window(1, 4)
Row.pin(layout, top, "A", RBA::Box.new([window.left, a_x - half].min, a_y - 170,
                                       [window.right, a_x + half].max, a_y + 170))

# stack_n on the floor track and stack_p on the high track, each also tied
# across the widened region
box.call(:metal1, stack_a[0], floor - half, stack_core[1], floor + half)
box.call(:metal1, stack_core[0], narrow_n_top, stack_core[1], floor)
box.call(:metal1, stack_core[0], Row::NMOS_BOTTOM, stack_main[1], Row::NMOS_BOTTOM + contact)
box.call(:metal1, stack_a[0], high - half, stack_a[1], Row::PMOS_BOTTOM)
box.call(:metal1, stack_a[0], high - half, stack_core[1], high + half)
box.call(:metal1, stack_core[0], high + half, stack_core[1], Row::PMOS_BOTTOM)
box.call(:metal1, stack_core[0], Row::PMOS_BOTTOM, stack_main[1], Row::PMOS_BOTTOM + contact)

# core_b: drains across the gap, then low to both gates it drives
feedback_x = centre[gate_feedback]
out_x = centre[gate_out]
Row.poly_contact(layout, top, feedback_x, low)
Row.poly_contact(layout, top, out_x, low)
box.call(:metal1, core[0], nmos_top, core[1], Row::PMOS_BOTTOM)
box.call(:metal1, feedback_x - half - 50, low - half, out_x + half + 50, low + half)

# input B: both gates joined in poly over the widened region, contact and
# pad above the narrow PMOS
b_x = 5 * Row::TRACK_X
b_y = 7 * Row::TRACK_Y
strap = (nmos_top + Row::PMOS_BOTTOM) / 2
box.call(:gatpoly, gate_b1[0], strap - 65, gate_b2[1], strap + 65)
box.call(:gatpoly, gate_b1[0], narrow_p_top, gate_b1[1], b_y)
Row.poly_contact(layout, top, b_x, b_y)
window = Row.via_window(5, 7)
Row.pin(layout, top, "B", RBA::Box.new([window.left, b_x - half].min, b_y - 170,
                                       [window.right, b_x + half].max, b_y + 170))

# Y: drains across the gap clear of the inverter gate, then high to the keeper gate
bar_left = out_x + half + 50 + Row::METAL1_MIN_SPACE
bar_right = bar_left + 160
box.call(:metal1, out[0], nmos_top - 160, bar_right, nmos_top)
box.call(:metal1, bar_left, nmos_top, bar_right, Row::PMOS_BOTTOM)
box.call(:metal1, out[0], Row::PMOS_BOTTOM, bar_right, Row::PMOS_BOTTOM + 160)
keeper_x = centre[gate_keeper]
box.call(:cont, keeper_x - contact / 2, high - contact / 2, keeper_x + contact / 2, high + contact / 2)
box.call(:metal1, keeper_x - half - 50, high - half, bar_right, high + half)
Row.pin(layout, top, "Y", Row.via_window(10, 6))

# The core devices put VDD under VSS in one column, so each supply leaves on
# Metal2: VDD up to a stub from the rail above the narrow PMOS, VSS down to
# the input device's source strip, clear of the A pad.
cross_x = centre[cross]
vdd_x = cross_x + 460
vdd_y = 2750
nmos_via = Row::NMOS_BOTTOM + NARROW / 2
pmos_via = Row::PMOS_BOTTOM + NARROW / 2
via.call(cross_x, nmos_via, :vertical, :horizontal)
box.call(:metal2, cross_x, nmos_via - 100, vdd_x + 100, nmos_via + 100)
box.call(:metal2, vdd_x - 100, nmos_via - 100, vdd_x + 100, vdd_y)
via.call(vdd_x, vdd_y, :vertical, :vertical)
box.call(:metal1, vdd_x - 105, vdd_y - 145, vdd_x + 105, Row::HEIGHT - Row::RAIL_WIDTH / 2)

vss_x = centre[stack_a]
rail_x = centre[rail_a]
vss_y = 750
via.call(cross_x, pmos_via, :vertical, :horizontal)
box.call(:metal2, vss_x - 100, pmos_via - 100, cross_x, pmos_via + 100)
box.call(:metal2, vss_x - 100, vss_y - 100, vss_x + 100, pmos_via + 100)
box.call(:metal2, rail_x, vss_y - 100, vss_x + 100, vss_y + 100)
via.call(rail_x, vss_y, :vertical, :horizontal)

Devices.name_variants(layout, top, bottom + upper)

Row.write(layout, top, $out || "build/gds")

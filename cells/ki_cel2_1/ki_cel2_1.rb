# encoding: utf-8

# usage: klayout -zz -r cells/ki_cel2_1/ki_cel2_1.rb -rd out=build/gds

require_relative "../../layout/row"
require_relative "../../layout/devices"

NAME = "ki_cel2_1"
WIDTH = 3.36
LEFT = 215
NMOS_WIDTH = 640
PMOS_WIDTH = 1120

layout, top = Row.start(NAME, WIDTH)

l = ->(name) { Row.layer(layout, name) }
box = ->(name, *corners) { Row.box(top, l[name], *corners) }

# transistors: input stack, weak keeper, output inverter
nmos = [
  Devices.mos(layout, :nmos, NMOS_WIDTH, 130),
  Devices.mos(layout, :nmos, NMOS_WIDTH, 130),
  Devices.mos(layout, :nmos, 150, 500),
  Devices.mos(layout, :nmos, NMOS_WIDTH, 130)
]
pmos = [
  Devices.mos(layout, :pmos, PMOS_WIDTH, 130),
  Devices.mos(layout, :pmos, PMOS_WIDTH, 130),
  Devices.mos(layout, :pmos, 150, 500),
  Devices.mos(layout, :pmos, PMOS_WIDTH, 130)
]
bottom = Devices.chain(top, nmos, LEFT, Row::NMOS_BOTTOM)
upper = Devices.chain(top, pmos, LEFT, Row::PMOS_BOTTOM)
nmos_top = Row::NMOS_BOTTOM + NMOS_WIDTH
pmos_top = Row::PMOS_BOTTOM + PMOS_WIDTH
raise "PMOS strip passes the pSD edge" if pmos_top > Row::PMOS_TOP_LIMIT

bottom.zip(upper).each do |n, p|
  raise "gate columns of #{NAME} do not line up" unless n.gate == p.gate
end

# diffusion strips, left to right: rail, stack node, state_b, rail, Y
strips = [bottom[0].left, bottom[0].right, bottom[1].right, bottom[2].right, bottom[3].right]
strip_x = strips.map { |range| [range[0] + 70, range[0] + 230] }

# gate columns across the gap
bottom.each do |n|
  box.call(:gatpoly, n.gate[0], Row::NMOS_BOTTOM + 75, n.gate[1], Row::PMOS_BOTTOM + 75)
end
gate_a, gate_b, gate_keeper, gate_out = bottom.map(&:gate)

# rails to the source strips
[0, 3].each do |i|
  left, right = strip_x[i]
  box.call(:metal1, left, Row::RAIL_WIDTH / 2, right, Row::NMOS_BOTTOM)
  box.call(:metal1, left, pmos_top, right, Row::HEIGHT - Row::RAIL_WIDTH / 2)
end

# inputs: each contact sits on a poly tab on the side away from state_b,
# because state_b crosses the gap one strip to the right of input B
contact = Row::CONTACT
[[gate_a[1] - 150, "A", 1], [gate_b[1] - 160, "B", 2]].each do |centre, name, track|
  y = 4 * Row::TRACK_Y
  box.call(:gatpoly, centre - 150, y - 150, centre + 150, y + 150)
  box.call(:cont, centre - contact / 2, y - contact / 2, centre + contact / 2, y + contact / 2)
  window = Row.via_window(track, 4)
  pad = RBA::Box.new([window.left, centre - contact / 2].min, y - 170,
                     [window.right, centre + contact / 2].max, y + 170)
  Row.pin(layout, top, name, pad)
end

# state_b: drains across the gap, then low to the output inverter's gate
low = 1380
high = 1720
state_left, state_right = strip_x[2]
box.call(:metal1, state_left, nmos_top, state_right, Row::PMOS_BOTTOM)
out_x = Devices.centre(gate_out)
box.call(:gatpoly, out_x - 150, low - 150, out_x + 150, low + 150)
box.call(:cont, out_x - contact / 2, low - contact / 2, out_x + contact / 2, low + contact / 2)
box.call(:metal1, state_left, low - 80, out_x + contact / 2 + 50, low + 80)

# Y: drains across the gap clear of the inverter gate, then high to the keeper gate
y_left, y_right = strip_x[4]
bar_left = out_x + contact / 2 + 50 + Row::METAL1_MIN_SPACE
bar_right = bar_left + 160
box.call(:metal1, y_left, nmos_top - 160, bar_right, nmos_top)
box.call(:metal1, bar_left, nmos_top, bar_right, Row::PMOS_BOTTOM)
box.call(:metal1, y_left, Row::PMOS_BOTTOM, bar_right, Row::PMOS_BOTTOM + 160)
keeper_x = Devices.centre(gate_keeper)
box.call(:cont, keeper_x - contact / 2, high - contact / 2, keeper_x + contact / 2, high + contact / 2)
box.call(:metal1, keeper_x - contact / 2 - 50, high - 80, bar_right, high + 80)
Row.pin(layout, top, "Y", Row.via_window(6, 6))

Devices.name_variants(layout, top, bottom + upper)

Row.write(layout, top, $out || "build/gds")

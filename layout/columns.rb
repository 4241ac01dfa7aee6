# encoding: utf-8

require_relative "row"
require_relative "devices"
require_relative "tracks"

# A row cell laid out on columns half a gate pitch (0.255 um) apart: source
# and drain contacts on even columns, gates on odd ones, and one empty
# column where the diffusion breaks. Nets of the cell's own run on Metal2 and
# Metal3 over seven tracks (layout/tracks.rb); each pin offers the places
# where its Via1 can land.

module Columns
  PITCH = 255
  TRACK_Y = [530, 940, 1350, 1760, 2170, 2580, 2990]
  GAP_ROWS = [2, 3]
  TOP_ROW = 6
  STRIP = 80
  PAD = 145
  WIRE = 100
  CUT = 95
  CONTACT_HALF = 80
  POLY_HALF = 65
  POLY_PAD = 150
  # PCell contacts sit 150 nm inside the outer edge of a source or drain
  REGION_EDGE = 150

  # gate contacts in the gap: one poly pad, and a Metal1 box that reaches
  # down to track 2 or up to track 3
  GAP_CONTACT = 1560
  SPLIT_CONTACT = 1530
  GAP_BOX = { 2 => [1245, 1660], 3 => [1450, 1865] }
  # gate contacts above a PMOS no higher than 2.70 um
  TOP_CONTACT = 3170
  TOP_BOX = [2880, 3300]
  TOP_POLY = [3020, 3320]
  HIGHEST_P_UNDER_TOP = 2700
  # the contact of an input pin's gate, over the rail column of its inverter
  INPUT_CONTACT = 1680

  class Sheet
    attr_reader :layout, :top, :origin, :pins, :placed, :routes

    def initialize(layout, top, origin)
      @layout = layout
      @top = top
      @origin = origin
      @pins = []
      @placed = []
      @blocked = []
    end

    def x(column)
      @origin + column * PITCH
    end

    def box(name, left, bottom, right, top_edge)
      Row.box(@top, Row.layer(@layout, name), left, bottom, right, top_edge)
    end

    def around(name, column, half, bottom, top_edge)
      box(name, x(column) - half, bottom, x(column) + half, top_edge)
    end

    # transistors

    # a chain of devices whose first source or drain contact is on column
    def chain(kind, column, widths)
      bottom = kind == :nmos ? Row::NMOS_BOTTOM : Row::PMOS_BOTTOM
      devices = widths.map { |width| Devices.mos(@layout, kind, width, 130) }
      placed = Devices.chain(@top, devices, x(column) - REGION_EDGE, bottom)
      placed.each_with_index do |device, index|
        raise "#{kind} gate #{index} of the chain at column #{column} is off its column" unless Devices.centre(device.gate) == x(column + 2 * index + 1)
      end
      @placed.concat(placed)
      placed
    end

    # NMOS and PMOS chains on the same columns, with each gate joined across the gap
    def transistors(column, n_widths, p_widths)
      n = chain(:nmos, column, n_widths)
      p = chain(:pmos, column, p_widths)
      n.each_with_index do |device, index|
        around(:gatpoly, column + 2 * index + 1, POLY_HALF, Row::NMOS_BOTTOM + device.device.width, Row::PMOS_BOTTOM)
      end
      [n, p]
    end

    # a source or drain region grown to column, with contacts and Metal1 there
    def widen(kind, from, to, width)
      bottom = kind == :nmos ? Row::NMOS_BOTTOM : Row::PMOS_BOTTOM
      low, high = [from, to].minmax
      box(:activ, x(low) - REGION_EDGE, bottom, x(high) + REGION_EDGE, bottom + width)
      (bottom + 70..bottom + width - 70 - 2 * CONTACT_HALF).step(2 * CONTACT_HALF + 180).each do |y|
        around(:cont, to, CONTACT_HALF, y, y + 2 * CONTACT_HALF)
      end
      around(:metal1, to, STRIP, bottom, bottom + width)
    end

    # Metal1

    def vss(column)
      around(:metal1, column, STRIP, 0, Row::NMOS_BOTTOM)
    end

    def vdd(column, p_top)
      around(:metal1, column, STRIP, p_top, Row::HEIGHT)
    end

    # Metal1 over a source or drain that nothing else touches, grown into the
    # gap (NMOS) or above the diffusion (PMOS) to the Metal1 area (M1.d)
    STUB_TOP = { nmos: 1065, pmos: 2700 }

    def stub(column, kind)
      bottom = kind == :nmos ? Row::NMOS_BOTTOM : Row::PMOS_BOTTOM
      around(:metal1, column, STRIP, bottom, STUB_TOP.fetch(kind))
    end

    # a drain strip from the NMOS across the gap to the PMOS
    def cross(column, n_top)
      around(:metal1, column, STRIP, n_top, Row::PMOS_BOTTOM)
    end

    # pins

    def pin(net, name, candidates)
      @pins << Tracks::Pin.new(net, name, candidates)
    end

    # a drain or source strip offered on the tracks given; its Metal1 runs
    # from low to high and grows to the via pad where one lands
    def strip(net, column, rows, low, high)
      candidates = rows.map do |row|
        y = TRACK_Y[row]
        Tracks::Candidate.new(column, row, lambda do
          around(:metal1, column, STRIP, [low, y].min, [high, y].max)
          around(:metal1, column, PAD, y - WIRE - 5, y + WIRE + 5)
        end)
      end
      pin(net, "#{net}@#{column}", candidates)
    end

    # a gate contacted in the gap, between neighbours whose NMOS ends at n_top; a gate
    # turned back onto the column before it (reach) runs there on poly
    def gate_gap(net, column, n_top, rows = GAP_ROWS, reach: nil, contact: GAP_CONTACT)
      rows = rows.select { |row| GAP_BOX[row][0] - n_top >= 180 }
      raise "gate #{net} at column #{column} has no track in the gap" if rows.empty?
      contact_poly(column, contact)
      box(:gatpoly, x(column), contact - POLY_PAD, x(reach) + POLY_HALF, contact + POLY_PAD) if reach
      candidates = rows.map do |row|
        Tracks::Candidate.new(column, row, -> { around(:metal1, column, PAD, *GAP_BOX[row]) })
      end
      pin(net, "#{net}@#{column}", candidates)
    end

    # a gate column whose NMOS and PMOS take different nets: the NMOS gate runs up into the gap
    # to a contact low enough to keep 0.18 um from the PMOS gate's end (Gat.b), and the PMOS
    # gate is contacted above its diffusion
    def split_gate(n_net, p_net, column, n_top, p_top)
      around(:gatpoly, column, POLY_HALF, n_top, SPLIT_CONTACT)
      gate_gap(n_net, column, n_top, [3], contact: SPLIT_CONTACT)
      gate_top(p_net, column, p_top)
    end

    # a gate contacted above its PMOS
    def gate_top(net, column, p_top)
      raise "gate #{net} at column #{column}: PMOS too high for a contact above it" if p_top > HIGHEST_P_UNDER_TOP
      around(:gatpoly, column, POLY_HALF, p_top, TOP_POLY[0])
      around(:gatpoly, column, POLY_PAD, *TOP_POLY)
      around(:cont, column, CONTACT_HALF, TOP_CONTACT - CONTACT_HALF, TOP_CONTACT + CONTACT_HALF)
      candidate = Tracks::Candidate.new(column, TOP_ROW, -> { around(:metal1, column, PAD, *TOP_BOX) })
      pin(net, "#{net}@#{column}", [candidate])
    end

    def contact_poly(column, y)
      box(:gatpoly, x(column) - POLY_PAD, y - POLY_PAD, x(column) + POLY_PAD, y + POLY_PAD)
      box(:cont, x(column) - CONTACT_HALF, y - CONTACT_HALF, x(column) + CONTACT_HALF, y + CONTACT_HALF)
    end

    # nodes whose Metal2 and Metal3 pads would lie over a shape that must stay clear
    def keep_clear(left, bottom, right, top_edge)
      TRACK_Y.each_with_index do |y, row|
        next unless y - WIRE < top_edge && y + WIRE > bottom
        columns = ((left - PAD - @origin).fdiv(PITCH).floor..(right + PAD - @origin).fdiv(PITCH).ceil)
        columns.each { |column| @blocked << [column, row] if x(column) - PAD < right && x(column) + PAD > left }
      end
    end

    # blocks

    def rails(column, p_top)
      vss(column)
      vdd(column, p_top)
    end

    # a drain strip across the gap, offered on the tracks given
    def crossing(net, column, rows, n_top, p_top)
      cross(column, n_top)
      strip(net, column, rows, Row::NMOS_BOTTOM, p_top)
    end

    # a source or drain column whose NMOS and PMOS parts are pins of their own
    def split(lower, upper, column, n_top, p_top, low: [0, 1, 2], high: [3, 4, 5])
      strip(lower, column, low, Row::NMOS_BOTTOM, n_top)
      strip(upper, column, high, Row::PMOS_BOTTOM, p_top)
    end

    # gate_b from the input and gate_bb from gate_b: two inverters apart on their own rails,
    # joined under one pair of supply straps, both inputs contacted above the PMOS
    def gate_chain(column, input, gate_b, gate_bb, n_width, p_width)
      n_top = Row::NMOS_BOTTOM + n_width
      p_top = Row::PMOS_BOTTOM + p_width
      transistors(column, [n_width], [p_width])
      transistors(column + 4, [n_width], [p_width])
      box(:metal1, x(column + 2) - STRIP, Row::NMOS_BOTTOM, x(column + 4) + STRIP, n_top)
      box(:metal1, x(column + 2) - STRIP, Row::PMOS_BOTTOM, x(column + 4) + STRIP, p_top)
      rails(column + 3, p_top)
      crossing(gate_b, column, (0..5).to_a, n_top, p_top)
      crossing(gate_bb, column + 6, (0..5).to_a, n_top, p_top)
      gate_top(input, column + 1, p_top)
      gate_top(gate_b, column + 5, p_top)
    end

    # a pin at the left end on a poly run in the gap to the gate of the block at column 2, whose
    # router pin lies on another contact, so that no via lands on the pin's Metal1
    def end_pin(name, gate_column)
      shape = RBA::Box.new(110, 400, x(0) + 185, 3380)
      contact_poly(0, GAP_CONTACT)
      box(:gatpoly, x(0), GAP_CONTACT - POLY_HALF, x(gate_column) + POLY_HALF, GAP_CONTACT + POLY_HALF)
      Row.pin(@layout, @top, name, shape)
      keep_clear(shape.left, shape.bottom, shape.right, shape.top)
    end

    # an inverter whose gate turns back over its rail column (column) to a contact there
    def turned_inverter(column, output, n_width, p_width)
      n_top = Row::NMOS_BOTTOM + n_width
      p_top = Row::PMOS_BOTTOM + p_width
      chain(:nmos, column, [n_width])
      chain(:pmos, column, [p_width])
      around(:gatpoly, column + 1, POLY_HALF, n_top, Row::PMOS_BOTTOM)
      rails(column, p_top)
      around(:metal1, column + 2, STRIP, n_top, Row::PMOS_BOTTOM)
      strip(output, column + 2, (0...TRACK_Y.size).to_a, Row::NMOS_BOTTOM, p_top)
    end

    # an input pin on the gate of a turned inverter, contacted over the inverter's rail column
    # and drawn round that contact
    def input_inverter(name, column, output, n_width, p_width)
      turned_inverter(column, output, n_width, p_width)
      contact_poly(column, INPUT_CONTACT)
      box(:gatpoly, x(column), INPUT_CONTACT - POLY_PAD, x(column + 1) + POLY_HALF, INPUT_CONTACT + POLY_PAD)
      shape = RBA::Box.new(x(column) - 185, 1300, x(column) + 185, 1880)
      Row.pin(@layout, @top, name, shape)
      keep_clear(shape.left, shape.bottom, shape.right, shape.top)
    end

    # an inverting C-element as two stacks on each side of a widened output region, the
    # inputs next to the output (inner) joined in poly under the output strip; the outer
    # input reaches both stacks through the router, and the output's Metal1 is the pin
    def output_celement(column, outer, inner, name, n_width, p_width)
      n_top = Row::NMOS_BOTTOM + n_width
      p_top = Row::PMOS_BOTTOM + p_width
      transistors(column, [n_width, n_width], [p_width, p_width])
      transistors(column + 6, [n_width, n_width], [p_width, p_width])
      rails(column, p_top)
      rails(column + 10, p_top)
      [[Row::NMOS_BOTTOM, n_width], [Row::PMOS_BOTTOM, p_width]].each do |bottom, width|
        box(:activ, x(column + 4), bottom, x(column + 6), bottom + width)
        box(:metal1, x(column + 4) - STRIP, bottom, x(column + 6) + STRIP, bottom + width)
      end
      around(:metal1, column + 5, STRIP, n_top, Row::PMOS_BOTTOM)
      # the bridge runs level with the bottom of the contact's poly pad, which leaves no notch
      box(:gatpoly, x(column + 3), GAP_CONTACT - POLY_PAD, x(column + 7), GAP_CONTACT - POLY_PAD + 130)
      gate_gap(inner, column + 3, n_top)
      gate_gap(outer, column + 1, n_top)
      gate_gap(outer, column + 9, n_top)
      shape = RBA::Box.new(x(column + 4) - STRIP, Row::NMOS_BOTTOM, x(column + 6) + STRIP, n_top)
      Row.pin(@layout, @top, name, shape)
      keep_clear(shape.left, shape.bottom, shape.right, shape.top)
      keep_clear(shape.left, Row::PMOS_BOTTOM, shape.right, p_top)
    end

    # routing

    # routes the columns from 2 to last, names the device variants and writes the GDS, once the
    # last column's region fits the cell's width
    def finish(name, width_um, last, folder)
      right_edge = x(last) + REGION_EDGE + 110
      raise "#{name} needs #{right_edge} nm, more than its #{width_um} um" if right_edge > (width_um * 1000).round
      route(2..last)
      Devices.name_variants(@layout, @top, @placed)
      Row.write(@layout, @top, folder)
    end

    def route(columns)
      grid = Tracks::Grid.new(columns, TRACK_Y.size)
      @blocked.each { |column, row| %i[metal2 metal3].each { |layer| grid.block(column, row, layer) } }
      @routes = grid.route(@pins)
      @routes.each { |found| draw(found) }
      @routes
    end

    def draw(found)
      centre = ->(node) { [x(node[0]), TRACK_Y[node[1]]] }
      # every node is as long as a via pad, so that a piece over three
      # columns or two tracks has its area
      found.nodes.each do |node|
        cx, cy = centre[node]
        box(node[2], cx - PAD, cy - WIRE, cx + PAD, cy + WIRE)
      end
      found.edges.each do |a, b|
        next unless a[2] == b[2]
        (ax, ay), (bx, by) = centre[a], centre[b]
        box(a[2], [ax, bx].min - WIRE, [ay, by].min - WIRE, [ax, bx].max + WIRE, [ay, by].max + WIRE)
      end
      found.via1.each do |column, row|
        cx, cy = centre[[column, row]]
        box(:via1, cx - CUT, cy - CUT, cx + CUT, cy + CUT)
      end
      found.landings.each { |candidate| candidate.pad.call }
      found.via2.each do |column, row|
        cx, cy = centre[[column, row]]
        box(:via2, cx - CUT, cy - CUT, cx + CUT, cy + CUT)
      end
    end
  end
end

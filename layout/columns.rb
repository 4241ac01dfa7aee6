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
  GAP_BOX = { 2 => [1245, 1660], 3 => [1450, 1865] }
  # gate contacts above a PMOS no higher than 2.70 um
  TOP_CONTACT = 3170
  TOP_BOX = [2880, 3300]
  TOP_POLY = [3020, 3320]
  HIGHEST_P_UNDER_TOP = 2700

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

    # a gate contacted in the gap, between neighbours whose NMOS ends at n_top
    def gate_gap(net, column, n_top, rows = GAP_ROWS)
      rows = rows.select { |row| GAP_BOX[row][0] - n_top >= 180 }
      raise "gate #{net} at column #{column} has no track in the gap" if rows.empty?
      contact_poly(column, GAP_CONTACT)
      candidates = rows.map do |row|
        Tracks::Candidate.new(column, row, -> { around(:metal1, column, PAD, *GAP_BOX[row]) })
      end
      pin(net, "#{net}@#{column}", candidates)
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

    # routing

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

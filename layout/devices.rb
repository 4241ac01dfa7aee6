# encoding: utf-8

require_relative "row"

# SG13_dev transistors placed from Ruby. In a klayout -zz -r script the
# PCell declarations show no parameters, so a parameter given by name is
# dropped. The values go in as a list in the declaration's order instead.

module Devices
  LIBRARY = "SG13_dev"
  ORDER = %w[cdf_version Display model w ws l Wmin Lmin ng m trise]
  MODELS = { nmos: "sg13_lv_nmos", pmos: "sg13_lv_pmos" }

  Device = Struct.new(:kind, :width, :length, :cell_index, :extent, :gate)
  Placed = Struct.new(:device, :x, :y, :left, :gate, :right)

  def self.library
    library = RBA::Library.library_by_name(LIBRARY)
    raise "PCell library #{LIBRARY} not found; set KLAYOUT_PATH to the kit's libs.tech/klayout" unless library
    library
  end

  def self.microns(nm)
    format("%.3fu", nm * Row::DBU)
  end

  # one transistor variant; width and length in nm
  def self.mos(layout, kind, width, length)
    model = MODELS.fetch(kind)
    values = {
      "cdf_version" => "8", "Display" => "Selected", "model" => model,
      "w" => microns(width), "ws" => microns(width), "l" => microns(length),
      "Wmin" => "0.15u", "Lmin" => "0.13u", "ng" => "1", "m" => "1", "trise" => ""
    }
    lib = library
    id = lib.layout.pcell_id(kind.to_s)
    raise "no PCell #{kind} in #{LIBRARY}" unless id
    index = layout.add_pcell_variant(lib, id, ORDER.map { |name| values.fetch(name) })
    cell = layout.cell(index)

    extent = cell.bbox_per_layer(Row.layer(layout, :activ))
    gate = cell.bbox_per_layer(Row.layer(layout, :gatpoly))
    raise "PCell #{kind} #{values.inspect} drew no device" if extent.empty? || gate.empty?
    Device.new(kind, width, length, index, extent, gate)
  end

  # source and drain regions are 300 nm long in the PCell
  SD = 300

  # devices side by side, each sharing its right diffusion with the next
  # one's left; returns each placement with its three x ranges
  def self.chain(cell, devices, x, y)
    devices.map do |device|
      cell.insert(RBA::CellInstArray.new(device.cell_index, RBA::Trans.new(x, y)))
      length = device.extent.width
      placed = Placed.new(device, x, y,
                          [x, x + SD],
                          [x + device.gate.left, x + device.gate.right],
                          [x + length - SD, x + length])
      x += length - SD
      placed
    end
  end

  # PCell variants become static cells named after the top cell, so that a
  # block holding several KILT cells cannot mix up two cells' nmos or pmos$1
  def self.name_variants(layout, top, placed)
    counts = Hash.new(0)
    placed.map(&:device).uniq(&:cell_index).each do |device|
      static = layout.convert_cell_to_static(device.cell_index)
      top.each_inst { |inst| inst.cell_index = static if inst.cell_index == device.cell_index }
      layout.delete_cell(device.cell_index)
      counts[device.kind] += 1
      layout.rename_cell(static, "#{top.name}_#{device.kind}_#{counts[device.kind]}")
    end
  end

  def self.centre(range)
    (range[0] + range[1]) / 2
  end
end

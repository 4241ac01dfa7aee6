# encoding: utf-8

# Row template for KILT cells on the kit's CoreSite. Every length is in
# database units of 1 nm. The well and implant edges are those that most
# sg13g2_stdcell cells use, so a KILT cell abuts a kit cell in any flip.

require "fileutils"

module Row
  DBU = 0.001
  SITE = 480
  HEIGHT = 3780
  RAIL_WIDTH = 440

  # wells and implants, measured on sg13g2_stdcell
  NWELL_BOTTOM = 1750
  NWELL_TOP = 4170
  NWELL_OVERHANG = 240
  PSD_OVERHANG = 70
  PSD_TAP_BOTTOM = -180
  PSD_TAP_TOP = 180
  PSD_PMOS_BOTTOM = 1760
  PSD_PMOS_TOP = 3600

  # substrate and well ties under the rails
  PTAP_BOTTOM = -150
  PTAP_TOP = 150
  NTAP_BOTTOM = 3630
  NTAP_TOP = 3930
  TAP_CONTACT_OFFSET = 160
  CONTACT = 160

  # device strips: NMOS gates keep 0.30 um from the tie's pSD (pSD.j), and
  # PMOS diffusion starts high enough to keep the PCell's own pSD and NWell
  # inside the row edges
  NMOS_BOTTOM = 480
  PMOS_BOTTOM = 2060
  PMOS_TOP_LIMIT = 3300

  # routing grid for pins
  TRACK_X = 480
  TRACK_Y = 420
  VIA1 = 190
  VIA1_ENCLOSURE = 50
  VIA1_SIDE_ENCLOSURE = 10
  METAL1_MIN_SPACE = 180
  METAL2_SIDE_ENCLOSURE = 5
  POLY_CONTACT_ENCLOSURE = 70

  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0],
    metal1: [8, 0], metal1_pin: [8, 2], metal1_text: [8, 25],
    via1: [19, 0], metal2: [10, 0], via2: [29, 0], metal3: [30, 0],
    psd: [14, 0], nwell: [31, 0], boundary: [189, 4]
  }

  def self.layer(layout, name)
    layout.layer(*LAYERS.fetch(name))
  end

  # refuses any width that is not a whole number of sites
  def self.sites_of(width_um)
    unless width_um.is_a?(Numeric) && width_um > 0
      raise ArgumentError, "cell width #{width_um.inspect} is not a length in um"
    end
    width = width_um / DBU
    sites = (width / SITE).round
    if sites < 1 || (width - sites * SITE).abs > 1e-6
      raise ArgumentError, "cell width #{width_um} um is not a whole number of #{SITE * DBU} um sites"
    end
    sites
  end

  def self.box(cell, layer, left, bottom, right, top)
    cell.shapes(layer).insert(RBA::Box.new(left, bottom, right, top))
  end

  # a new sg13g2 layout whose one top cell is framed for the row
  def self.start(name, width_um)
    layout = RBA::Layout.new
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    frame(layout, top, width_um)
    [layout, top]
  end

  # boundary, wells, implants, ties and rails of a cell width_um wide
  def self.frame(layout, cell, width_um)
    sites = sites_of(width_um)
    width = sites * SITE
    l = ->(name) { layer(layout, name) }

    box(cell, l[:boundary], 0, 0, width, HEIGHT)
    box(cell, l[:nwell], -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP)
    box(cell, l[:psd], -PSD_OVERHANG, PSD_TAP_BOTTOM, width + PSD_OVERHANG, PSD_TAP_TOP)
    box(cell, l[:psd], -PSD_OVERHANG, PSD_PMOS_BOTTOM, width + PSD_OVERHANG, PSD_PMOS_TOP)

    box(cell, l[:activ], 0, PTAP_BOTTOM, width, PTAP_TOP)
    box(cell, l[:activ], 0, NTAP_BOTTOM, width, NTAP_TOP)
    sites.times do |site|
      x = site * SITE + TAP_CONTACT_OFFSET
      box(cell, l[:cont], x, -CONTACT / 2, x + CONTACT, CONTACT / 2)
      y = (NTAP_BOTTOM + NTAP_TOP) / 2
      box(cell, l[:cont], x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
    end

    half = RAIL_WIDTH / 2
    box(cell, l[:metal1], 0, -half, width, half)
    box(cell, l[:metal1], 0, HEIGHT - half, width, HEIGHT + half)
    pin(layout, cell, "VSS", RBA::Box.new(0, -half, width, half))
    pin(layout, cell, "VDD", RBA::Box.new(0, HEIGHT - half, width, HEIGHT + half))
    width
  end

  # a port: Metal1 drawing and pin shapes with the port's label at the centre
  def self.pin(layout, cell, name, box)
    cell.shapes(layer(layout, :metal1)).insert(box)
    cell.shapes(layer(layout, :metal1_pin)).insert(box)
    centre = box.center
    text = RBA::Text.new(name, RBA::Trans.new(centre.x, centre.y))
    text.size = 200
    cell.shapes(layer(layout, :metal1_text)).insert(text)
  end

  # the Metal1 window that a Via1 on the track crossing (k, j) needs
  def self.via_window(k, j)
    x = k * TRACK_X
    y = j * TRACK_Y
    half_long = VIA1 / 2 + VIA1_ENCLOSURE
    half_short = VIA1 / 2 + VIA1_SIDE_ENCLOSURE
    RBA::Box.new(x - half_long, y - half_short, x + half_long, y + half_short)
  end

  # a contact centred on (x, y) with its own GatPoly tab (Cnt.d)
  def self.poly_contact(layout, cell, x, y)
    half = CONTACT / 2
    tab = half + POLY_CONTACT_ENCLOSURE
    box(cell, layer(layout, :gatpoly), x - tab, y - tab, x + tab, y + tab)
    box(cell, layer(layout, :cont), x - half, y - half, x + half, y + half)
  end

  # a Via1 centred on (x, y) with a Metal1 and a Metal2 pad, each with its
  # endcaps along the direction given (:vertical or :horizontal)
  def self.via1(layout, cell, x, y, metal1, metal2)
    half = VIA1 / 2
    box(cell, layer(layout, :via1), x - half, y - half, x + half, y + half)
    [[:metal1, metal1, VIA1_SIDE_ENCLOSURE], [:metal2, metal2, METAL2_SIDE_ENCLOSURE]].each do |name, direction, side|
      along = half + VIA1_ENCLOSURE
      across = half + side
      across_x, across_y = direction == :vertical ? [across, along] : [along, across]
      box(cell, layer(layout, name), x - across_x, y - across_y, x + across_x, y + across_y)
    end
  end

  def self.write(layout, cell, folder)
    FileUtils.mkdir_p(folder)
    path = File.join(folder, "#{cell.name}.gds")
    options = RBA::SaveLayoutOptions.new
    options.format = "GDS2"
    layout.write(path, options)
    path
  end
end

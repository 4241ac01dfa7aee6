# encoding: utf-8

require_relative "../../layout/row"

%w[SITE HEIGHT RAIL_WIDTH TRACK_X TRACK_Y VIA1 VIA1_ENCLOSURE VIA1_SIDE_ENCLOSURE].each { |name| puts "#{name} #{Row.const_get(name)}" }

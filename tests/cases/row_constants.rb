# encoding: utf-8

require_relative "../../layout/row"

%w[SITE HEIGHT RAIL_WIDTH].each { |name| puts "#{name} #{Row.const_get(name)}" }

# encoding: utf-8

# usage: klayout -zz -r tests/cases/row_width.rb -rd width=3.36

require_relative "../../layout/row"

layout = RBA::Layout.new
layout.dbu = Row::DBU
Row.frame(layout, layout.create_cell("row_width"), $width.to_f)

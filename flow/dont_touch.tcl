# the generator's cells stay as written, so a gain never comes from the flow's sizing
set_dont_touch [get_cells *]

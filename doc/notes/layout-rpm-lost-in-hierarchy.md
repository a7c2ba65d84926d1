# Resistor implant lost in the joined core

The first top cell of the core sourced both region scripts in one Magic run and placed the two region cells from memory. Its GDS passed DRC, but LVS found every poly resistor as res_generic_po instead of res_high_po. The rpm layer (86/20) was missing from every resistor cell of the joined GDS, while the GDS that each region wrote on its own still had it. The cause inside Magic was not looked into.

The top script now runs each region script as a Magic run of its own and reads the region GDS files back before placing them, so their cells are copied as written. LVS then found the resistors as res_high_po.

*=====================================================================
* no_cells.spice   empty cell netlist for stand-in bench tests
*=====================================================================

# The resizer leaves clock sources alone, and the logic clock's toggle flip-flop drives that
# whole tree, so it is given the strongest drive of its cell here.
replace_cell [get_cells {logic_clk$_DFF_PN0_}] sky130_fd_sc_hd__dfrtp_4

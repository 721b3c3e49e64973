# reference and its copy retimed on the dco, 50 MHz
create_clock -name ref_b -period 20 [get_ports ref_b]
create_clock -name ckr -period 20 [get_ports ckr]
# dco over 8, at 640 MHz: the highest locked 600 MHz with margin
create_clock -name ckv8 -period 12.5 [get_ports ckv8]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# register port, synchronous to ref_in and driven from the falling edge
set_input_delay 10 -clock ref_b [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay 5 -clock ref_b [get_ports {reg_rdata*}]

# rst_n is synchronised in every domain it releases
set_false_path -from [get_ports rst_n]

# vpa_q changes at cks, one dco period (1.6 ns at 630 MHz) before ckr; tdc_q has settled by smp,
# at least half a period earlier
set_input_delay 18.4 -clock ckr [get_ports {vpa_q*}]
set_input_delay 17.6 -clock ckr [get_ports {tdc_q*}]

# codes and trims act on the analog blocks within the reference cycle
set_output_delay 10 -clock ckr [get_ports {pvt* acq* trk* cs* va*}]
set_output_delay 10 -clock ref_b [get_ports {dco_en gate post_sel* div_rst}]
set_output_delay 5 -clock ckv8 [get_ports lock]

# Crossings. ref_b and ckr share a frequency at an unknown phase: fields cross through a handshake
# whose word is held from request to acknowledge, status through two-flop synchronisers, so each
# crossing path is bounded to a period and has no hold check.
set_max_delay 20 -from [get_clocks ref_b] -to [get_clocks ckr]
set_max_delay 20 -from [get_clocks ckr] -to [get_clocks ref_b]
set_false_path -hold -from [get_clocks ref_b] -to [get_clocks ckr]
set_false_path -hold -from [get_clocks ckr] -to [get_clocks ref_b]

# The upper vpa copies change at least 2.5 dco periods from cks, and ckr comes one period after
# cks, so the copy taken must reach ckr within 1.5 periods. ckr to ckv8 carries the watchdog's
# toggle and lock into synchronisers.
set_max_delay 2.4 -from [get_clocks ckv8] -to [get_clocks ckr]
set_max_delay 12.5 -from [get_clocks ckr] -to [get_clocks ckv8]
set_max_delay 12.5 -from [get_clocks ref_b] -to [get_clocks ckv8]
set_false_path -hold -from [get_clocks ckv8] -to [get_clocks ckr]
set_false_path -hold -from [get_clocks ckr] -to [get_clocks ckv8]
set_false_path -hold -from [get_clocks ref_b] -to [get_clocks ckv8]
set_max_delay 20 -from [get_clocks ckv8] -to [get_clocks ref_b]
set_false_path -hold -from [get_clocks ckv8] -to [get_clocks ref_b]

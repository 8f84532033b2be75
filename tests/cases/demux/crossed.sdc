set demux_clk_to_data_min_ps 19.0
set demux_clk_to_data_max_ps 7.2

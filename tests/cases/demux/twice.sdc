set demux_clk_to_data_min_ps 7.2
set demux_clk_to_data_max_ps 19.0
set demux_clk_to_data_min_ps 6.0

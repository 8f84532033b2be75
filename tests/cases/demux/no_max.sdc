set demux_clk_to_data_min_ps 7.2

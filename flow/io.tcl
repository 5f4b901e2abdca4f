# rx_logic pin sides

# Place the front end's pins (branch data, error signs, slicer codes) and the register port on one
# side, and the words for the following logic on the opposite side, so that the training logic
# sits between the pins it serves
set_io_pin_constraint -region left:* -pin_names {data[*] err[*] dac_code[*] boost[*] cal_short reg_address[*] reg_write_data[*] reg_write reg_read_data[*]}
set_io_pin_constraint -region right:* -pin_names {word[*] word_err[*]}
set_io_pin_constraint -region top:* -pin_names {clk250 clk125 rst_n}

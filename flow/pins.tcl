# eucvec_dec pins: the 20 outputs on the top edge, which faces the analog core's DAC input
# inverters; clock, reset and the word on the bottom edge, from the controller.
set_io_pin_constraint -region top:* -pin_names {CI[*] CQ[*] EIP EIN EIT EQP EQN EQT}
set_io_pin_constraint -region bottom:* -pin_names {CLK RSTN PH[*] TM TSEL}

[[spec]]
name = "settling"
figure = "settle.error_mv"
unit = "mV"
about = "settling, 0.5 V steps into 5 pF after a 100 ns wake"

[[spec]]
name = "settling"
figure = "settle.error_mv"
max = 2
unit = "mV"
about = "settling, 0.5 V steps into 5 pF after a 100 ns wake"

# garbled row of a limits file
[[spec]]
max : 50

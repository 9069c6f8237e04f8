# Fixed draws that the trim bench runs beside its seeds, at every corner. Each gives delvtrand in
# mV by instance path inside one buffer of the deck (i or q); every other device is nominal,
# the detector and comparator included.

# one draw on the p path of the I buffer, each offset within 2.6 sigma, the largest on the second
# to fourth inverters, which pulls ip's duty far down at ss
[[case]]
name = "ip_path"
buffer = "i"
targets = ["4p8"]

[case.offsets_mv]
"xpath_p.N1_p" = 0.11
"xpath_p.N1_n" = -11.72
"xpath_p.Nfoot" = 5.44
"xpath_p.N2_p" = -24.42
"xpath_p.N2_n" = -0.11
"xpath_p.N3_p" = 10.33
"xpath_p.N3_n" = -27.06
"xpath_p.N4_p" = -30.73
"xpath_p.N4_n" = 10.48
"xpath_p.Nskew5a" = -17.90
"xpath_p.Nskew5b" = -2.55
"xpath_p.Nskew4a" = -1.04
"xpath_p.Nskew4b" = -8.75
"xpath_p.Nskew3a" = 3.21
"xpath_p.Nskew3b" = 1.66
"xpath_p.Nskew2a" = -17.56
"xpath_p.Nskew2b" = -2.69
"xpath_p.Nskew1" = -16.91
"xpath_p.Nskew0" = -26.61

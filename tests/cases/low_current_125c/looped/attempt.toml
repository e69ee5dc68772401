name = "buffered gate, loop-gain case"
ibias_ua = 1.0

[[loop]]
polarity = "n"
cell = "lc_nmirror_follower"
name = "follower"

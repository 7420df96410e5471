name = "inverter_chain"
inputs = ["A"]
outputs = ["Y"]

# Tracks 9, 10 and 11 lie between the nMOS and the pMOS band. Reserving 9 and
# 11 leaves track 10 as the only free track there.
reserved_tracks = [9, 11]

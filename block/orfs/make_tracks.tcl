# Routing tracks as the tech LEF defines them (Metal1/3/5 horizontal at 0.42 um, Metal2/4 vertical at 0.48 um).
# The platform's make_tracks.tcl swaps the two pitches, which puts Metal1 tracks off our 16-track rows.
make_tracks

# route: the maze router for a cell's own nets

A 3-D grid graph (Boost.Graph `adjacency_list`) of the 0.42 um track grid on Metal1..Metal5 with vias between
neighbouring layers; Dijkstra from the partly built tree (a super source tied to every tree node) to the nearest
unjoined terminal. A net's terminals are the connected groups of its fixed shapes (rails, straps, device
source/drain Metal1, gate contact pads). Costs: one pitch along the layer's preferred direction (tech LEF: Metal1/3/5
horizontal, Metal2/4 vertical), three across, two for a via, a little more per layer up.

Spacing is judged on real boxes, Euclidean, with the kit's space and wide-space values, against everything placed
so far (fixed shapes and the nets routed before); via pads are checked as squares and drawn with their
end-of-line enclosure along the wire that meets them. When a net cannot be routed, everything is ripped up and the
failing net goes first; at most one retry per net (a limit by count). A net that still fails is an error naming
the net and the terminal left over (`RTE-0006`), never a silent open; a terminal off the grid is `RTE-0005`.

Tests: `test/test_route.cpp` (ctest `route`): straight wire, a climb over a wall, an unroutable net, an off-grid
terminal, two crossing nets, and a rip-up case.

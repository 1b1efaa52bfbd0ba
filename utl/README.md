# utl: shared C++ pieces

- `log.hpp`: messages carry a numbered id, `[ERROR STK-0003] cells/x.sticks:12: ...`, as OpenROAD's logger
  does. `error()` throws `neguard::Error`; each tool's `main` prints it and exits 1. Tool prefixes:
  STK (sticks reader), RTE (router), RLZ (realize/emitter), RNG (ring and well checks).
- `kit_rules.hpp`: the kit's rule values, read from its DRC deck's JSON (`um("NW_b1") == 1800`), never retyped.
- `geom.hpp`: integer boxes in nm (the kit's grid is 5 nm); `parse_um("0.42") == 420`.
- `check.hpp`: CHECK macros for the unit tests that ctest runs.

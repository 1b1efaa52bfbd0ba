"""nokit: gate 12, every kit-dependent test and make target says `nokit` and fails without the kit."""

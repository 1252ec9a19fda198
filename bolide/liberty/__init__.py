"""Liberty characterization: benches (bench), what is measured (specs), driver (char, run), writer."""

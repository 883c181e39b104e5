"""kouread read path: lane runs, measurements and model."""

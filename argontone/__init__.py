"""argon-tone measurements, production trim and command benches."""

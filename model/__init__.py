"""Edge-by-edge model of the naplock loop and the measurements its benches use."""

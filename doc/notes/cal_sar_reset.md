# cal_sar: clear needs an edge in Icarus

Every register of cal_sar has an asynchronous clear on RST_N AND EN. In Icarus such a flop is cleared only by an edge of the clear or of the clock. A testbench that holds RST_N low from time zero through a declaration initializer produces no edge, so the outputs stay X until the first clock edge. Drive RST_N from an initial block or a source that starts high or unknown and then falls, or let the clock run during reset, before you check for unknown outputs.

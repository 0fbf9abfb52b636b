# The ungated branch keeps its own small buffer. The repairs would otherwise remove it or
# drive the branch from a tree that runs in power-down.
set_dont_touch [get_cells free_buffer]
set_dont_touch [get_nets clk_free]

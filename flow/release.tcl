# Free the instances for the power grid

# clear dont_touch before the PDN step, which skips such instances and leaves their supply pins unconnected
unset_dont_touch [get_cells *]

* included by the runner test deck

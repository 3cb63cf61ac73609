.param ps=3

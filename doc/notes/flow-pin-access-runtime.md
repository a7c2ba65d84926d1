# Pin access took most of the flow run

The first flow runs took 3.1 to 3.5 CPU minutes on one thread, and about 50 s of each went into the pin access of global routing and another 40 to 50 s into that of detailed routing, for only about 40 distinct cell patterns. The default asks for three access points on every pin.

Detailed routing now asks for one (DETAILED_ROUTE_ARGS with -min_access_points 1). Its pin access fell to about 11 s, detailed routing still ended with no violation, and one flow run takes about 2.8 CPU minutes. The pin access of global routing has no setting in the flow and is left as it is.

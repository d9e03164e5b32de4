Both followers conducting at a handover
=======================================

Two plain inverters on the drain switches closed one switch before the other had opened, so both followers shared the sink for a moment and lifted S. Each switch gate is now a NOR of its sign and the other gate (break before make).

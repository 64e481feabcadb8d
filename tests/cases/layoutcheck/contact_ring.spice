* contact_ring, a guard ring without devices
.subckt contact_ring B
.ends contact_ring

garbled.gds is a deliberately damaged test input: the first 1200 bytes of a generated npn_quad_u2.gds, cut off before the library ends.

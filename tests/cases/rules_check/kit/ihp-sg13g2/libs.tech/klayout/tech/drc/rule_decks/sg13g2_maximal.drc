# frozen_string_literal: true

NWell_Nsram = NWell.ext_not(SRAM)
NWell_NW_a = NWell.ext_width(0.62.um)
-> do
    NWell_NW_a.dup
end.().output("NW.a", "Min. NWell width = 0.62")
-> do
    lNw_c.ext_enclosed(NWell_Nsram, 0.31.um, consider_overlaps_as_errors: true)
end.().output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.31")
-> do
    PGate.ext_enclosed(pSD_Nsram, 0.28.um)
end.().output("pSD.i", "Min. pSD enclosure of PFET gate not inside ThickGateOx = 0.28")
-> do
    Cont_Act.ext_not(SVaricap).ext_separation(GP_Nsram, 0.12.um)
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")
-> do
    V1_Nsram_outside_EdgeSeal.drc(if_any(
        !rectangles,
        primary-secondary(Metal2_outside_EdgeSeal),
        ((enclosed(Metal2_outside_EdgeSeal, projection, whole_edges, one_side_allowed, two_opposite_sides_allowed) < 0.05.um))))
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
-> do
    Metal2_outside_EdgeSeal.ext_with_area([["<", 0.144.um2]])
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")

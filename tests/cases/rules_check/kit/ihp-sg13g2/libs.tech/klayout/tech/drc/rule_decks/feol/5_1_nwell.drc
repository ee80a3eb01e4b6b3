# frozen_string_literal: true

if TABLES.include?('nwell') || FEOL
  logger.info('Starting 5.1 NWell table')

  if !PRECHECK_DRC && CONNECTIVITY_RULES
    # Rule NW.b1: Min. PWell width between NWell regions (different net)  is 1.80 um
    logger.info('Executing rule NW.b1')
    nw_b1_value = drc_rules['NW_b1'].to_f
    nw_b1 = nwell_nets.space(nw_b1_value.um, props_ne).polygons
    nw_b1.output('NW.b1', "5.1.NW.b1 : Min. PWell width between NWell regions (different net)  is #{nw_b1_value} um")
    nw_b1.forget
  end

  # Rule NW.e: Min. NWell enclosure of NWell tie is 0.24 um
  # nw_e_value = drc_rules['NW_e'].to_f
  # nw_e = ntap.enclosed(nwell_drw, nw_e_value.um)
  # nw_e.output('NW.e', "5.1.NW.e : Min. NWell enclosure of NWell tie is #{nw_e_value} um")
end

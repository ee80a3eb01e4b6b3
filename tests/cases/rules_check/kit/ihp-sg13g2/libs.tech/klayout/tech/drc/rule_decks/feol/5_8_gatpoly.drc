# frozen_string_literal: true

if TABLES.include?('gatpoly') || FEOL
  logger.info('Starting 5.8. GatPoly table')

  # Rule Gat.a: Min. GatPoly width is 0.13µm
  logger.info('Executing rule Gat.a')
  gat_a_value = drc_rules['Gat_a'].to_f
  gata_l1 = gatpoly_drw.width(gat_a_value.um, euclidian)
  gata_l1.output('Gat.a', "5.8. Gat.a : Min. GatPoly width: #{gat_a_value} µm")
  gata_l1.forget
end

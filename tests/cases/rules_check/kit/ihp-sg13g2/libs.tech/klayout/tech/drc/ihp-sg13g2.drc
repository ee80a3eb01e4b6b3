# frozen_string_literal: true

TABLES = ($tables || 'main').split

# %include rule_decks/feol/5_1_nwell.drc
# %include rule_decks/feol/5_5_activ.drc
# %include rule_decks/feol/5_8_gatpoly.drc
# %include rule_decks/beol/5_17_metaln.drc
# %include rule_decks/geometry/3_1_offgrid.drc

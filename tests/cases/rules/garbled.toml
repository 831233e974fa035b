# ==============================================================================
# garbled.toml  A rule table that is not TOML
# ==============================================================================

kit = "ihp-sg13g2
[template.site_width_um
value = = 0.48

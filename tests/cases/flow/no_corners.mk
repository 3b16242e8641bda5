export PLATFORM = asap7
export DESIGN_NAME = jt_logic
export CORNER = WC

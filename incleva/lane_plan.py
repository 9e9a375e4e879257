# ==============================================================================
# lane_plan.py  -  target frequency, park level and band count
# ==============================================================================

TARGET_HZ = 625e6              # half-rate clock of 1.25 Gb/s
PARK_V    = 0.85               # vctrl held by the park path, mid-window
BANDS     = 16                 # VCO band codes 0 to 15

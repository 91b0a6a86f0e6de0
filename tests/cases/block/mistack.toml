include = "signoff/mistack.limits.toml"

[library]
cells = [
    "mistack_tap_1",  # well ties
    "mistack_fill_1",
    "mistack_buf_2",
    "mistack_dff_1",
    "mistack_dff_ds_1",
]
tap = "mistack_tap_1"

[[cell]]
name = "mistack_dff_ds_1"
cells = ["mistack_inv_1"]

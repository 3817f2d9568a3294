# ------------------------------------------------------------------
# variants.toml : two buffer variants for tests/test_study.py
# ------------------------------------------------------------------

[[variant]]
name  = "today"
buf_1 = {n5_fingers = 4, n7_fingers = 1, p1_fingers = 1, cap_length = 810}
buf_2 = {n5_fingers = 8, n7_fingers = 1, p1_fingers = 1, cap_length = 2160}

[[variant]]
name     = "wide_clamps"
buf_1    = {n5_fingers =  6, n7_fingers = 4, p1_fingers = 2, cap_length =  400}
buf_2    = {n5_fingers = 12, n7_fingers = 4, p1_fingers = 2, cap_length = 1070}
finalist = true

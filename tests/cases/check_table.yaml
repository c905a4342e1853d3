# A small table for the checker's tests: one row per sense, over three corners.
rows:
  - {id: t_max, section: test, text: "at most 5.0 V", kind: binding, limit: 5.0, unit: V, sense: max, corners: [tt, slow, fast], bench: null, built: false}
  - {id: t_min, section: test, text: "at least 12 dB", kind: binding, limit: 12.0, unit: dB, sense: min, corners: [tt, slow, fast], bench: null, built: false}
  - {id: t_ratio, section: test, text: "within a factor of 1.5", kind: check, limit: 1.5, unit: "1", sense: ratio_within, corners: [tt, slow, fast], bench: null, built: false}
  - {id: t_bool, section: test, text: "is true", kind: fault, limit: true, unit: null, sense: bool, corners: [tt, slow, fast], bench: null, built: false}
  - {id: t_nolimit, section: test, text: "no tolerance stated", kind: check, limit: null, unit: "1", sense: ratio_within, corners: [none], bench: null, built: false}
  - {id: t_stretch, section: test, text: "at most 100 nA", kind: stretch, limit: 1.0e-7, unit: A, sense: max, corners: [tt, slow, fast], bench: null, built: false}
  - {id: t_next, section: test, text: "next", kind: next_release, limit: true, unit: null, sense: bool, corners: [none], bench: null, built: false}

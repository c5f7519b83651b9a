[library]
cells = ["drt__tap_1", "drt__fill_1", "drt__c2_1", "drt__nor2b_1", "drt__or3b_1", "drt__or3dummy_1", "drt__nor3b_1",
         "drt__inv_1", "drt__inv_2", "drt__tiehi_1", "drt__tielo_1", "drt__spare_1"]

[[cell]]
name = "drt__spare_1"
row = false

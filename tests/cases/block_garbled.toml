[library
cells = ["drt__c2_1"]

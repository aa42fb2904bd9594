Extraction stall on the first drawn latch
=========================================

The first drawn latch kept Magic busy past the three minutes that signoff allows, and its partial extraction
showed an infinite capacitance between two nets. That layout still had DRC errors, among them a gate pad whose
poly touched the diffusion of the device below it and two gate stubs on Metal1 that touched. The rows were
spaced so that every pad clears the next device, and the extraction then took about a second. Which error
caused the stall was not isolated, so the deck is run clean before extraction is read as a fault of the tool.

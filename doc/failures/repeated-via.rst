Repeated via instance in the driver
===================================

Magic printed "Error while reading cell sherot_driver" with a warning that a via cell was placed on top of
itself, when it read the macro's GDS to write the LEF. Two supply stubs of the driver end on the same column at
the same height, so the drawing placed one via stack twice at one place. The copy added nothing and LVS and
extraction were not affected, but the message reads as a failure in every build. The drawing module now skips an
instance that repeats one already placed, and the driver's extraction is unchanged.

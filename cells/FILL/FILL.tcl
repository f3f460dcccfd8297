namespace eval hebal::template {
    hebal::cdl::read cells/FILL/FILL.cdl FILL
    set width [start FILL 1 fill]
    supply_labels $width 1
}

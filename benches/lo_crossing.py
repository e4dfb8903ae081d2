from karif.figures import lo_crossing, main

main(lo_crossing, "lo_crossing.txt")

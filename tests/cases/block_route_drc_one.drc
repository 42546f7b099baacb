  violation type: Short
    srcs: net:_05_ net:_07_
    congestion information: 
    bbox = ( 12.34, 5.6 ) - ( 12.5, 5.8 ) on Layer met1

# Limits file whose kit line lacks its quotes
kind = "analog"
kit = ihp-sg13g2

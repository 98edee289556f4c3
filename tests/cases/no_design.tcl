# Design file that never sets design

set sizes {cell tia}

/* garbled.lib  Not Liberty */
library (x) {
  cell (inv_x1 {

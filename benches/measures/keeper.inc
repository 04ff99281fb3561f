.control

* DRAWS
* A cell's keeper is the current its bitline source gives, and its leakage is that keeper less
* what its storage-node source takes. One line a cell goes to keeper.txt, where scripts/keeper.tcl
* reads the draws.
echo "keeper_a leak_a" > keeper.txt
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
  let keeper = -i(vbitline$n)
  let leak = keeper - i(vnode$n)
  echo "$&keeper $&leak" >> keeper.txt
end
.endc

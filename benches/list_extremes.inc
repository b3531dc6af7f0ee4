* LARGEST AND SMALLEST OF A LIST
* Set the shell list values first. An empty list is an error, never a zero.
let list_count = 0
foreach value $values
  let list_value = $value
  if list_count = 0
    let list_max = list_value
    let list_min = list_value
  end
  if list_value > list_max
    let list_max = list_value
  end
  if list_value < list_min
    let list_min = list_value
  end
  let list_count = list_count + 1
end
if list_count = 0
  echo "Error: an empty list has no worst value"
end

# a sizing file whose assumptions leave out the rows
assumptions:
  columns: 8

* no leaf cells in the test stub

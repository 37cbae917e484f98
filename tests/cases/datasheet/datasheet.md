# Datasheet

<!-- corners begin -->
<!-- corners end -->

<!-- area begin -->
<!-- area end -->

<!-- power begin -->
<!-- power end -->

<!-- logic power begin -->
<!-- logic power end -->
